* Starved delay line cells

* Starved inverter stage
* Sizes in um: w* is the width per finger, n* the finger count.
* kp scales the starving PMOS width for the wide_starving_pfet fault.
.subckt stage in out vbn vbp vdd vss
+ wn=0.5 nn=1 wp=1 np=1 wsn=2 nsn=1 wsp=4 nsp=1 kp=1
xsp sp vbp vdd vdd sg13_lv_pmos w={wsp*nsp*kp*1e-6} l=0.13e-6 ng={nsp}
xip out in sp vdd sg13_lv_pmos w={wp*np*1e-6} l=0.13e-6 ng={np}
xin out in sn vss sg13_lv_nmos w={wn*nn*1e-6} l=0.13e-6 ng={nn}
xsn sn vbn vss vss sg13_lv_nmos w={wsn*nsn*1e-6} l=0.13e-6 ng={nsn}
.ends

* Delay unit
.subckt unit in out vbn vbp vdd vss kp=1
xs1 in mid vbn vbp vdd vss stage
+ wn={wn1} nn={nn1} wp={wp1} np={np1} wsn={wsn1} nsn={nsn1} wsp={wsp1} nsp={nsp1} kp={kp}
xs2 mid out vbn vbp vdd vss stage
+ wn={wn2} nn={nn2} wp={wp2} np={np2} wsn={wsn2} nsn={nsn2} wsp={wsp2} nsp={nsp2} kp={kp}
.ends

* Minimum transmission gate load
* on=1 turns the gate on; its far side carries one more minimum gate, held off.
* With both gates off the far node floats and the operating point fails, hence rfar.
.subckt tgload a vdd vss on=1
egn gn vss vdd vss {on}
egp gp vss vdd vss {1-on}
xn a gn far vss sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1
xp a gp far vdd sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1
xn2 far vss vss vss sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1
xp2 far vdd vss vdd sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1
rfar far vss 1e12
.ends

* Tap load
* Two first-level mux gates and 3 fF of wire.
.subckt tapload t vdd vss on=1
xa t vdd vss tgload on={on}
xb t vdd vss tgload on={on}
cw t vss 3f
.ends

* Buffered line
* A dummy unit after tap7 gives the last unit the same load as the others.
.subckt line din tap0 tap7 vbn vbp vdd vss on=1 kp=1
xbuf din tap0 vdd vss vdd vss stage
+ wn={wn2} nn={nn2} wp={wp2} np={np2} wsn={wsn2} nsn={nsn2} wsp={wsp2} nsp={nsp2}
xu1 tap0 tap1 vbn vbp vdd vss unit kp={kp}
xu2 tap1 tap2 vbn vbp vdd vss unit kp={kp}
xu3 tap2 tap3 vbn vbp vdd vss unit kp={kp}
xu4 tap3 tap4 vbn vbp vdd vss unit kp={kp}
xu5 tap4 tap5 vbn vbp vdd vss unit kp={kp}
xu6 tap5 tap6 vbn vbp vdd vss unit kp={kp}
xu7 tap6 tap7 vbn vbp vdd vss unit kp={kp}
xu8 tap7 tap8 vbn vbp vdd vss unit kp={kp}
xl0 tap0 vdd vss tapload on={on}
xl1 tap1 vdd vss tapload on={on}
xl2 tap2 vdd vss tapload on={on}
xl3 tap3 vdd vss tapload on={on}
xl4 tap4 vdd vss tapload on={on}
xl5 tap5 vdd vss tapload on={on}
xl6 tap6 vdd vss tapload on={on}
xl7 tap7 vdd vss tapload on={on}
xl8 tap8 vdd vss tapload on={on}
.ends

* Bias replica
* A diode PMOS fed by an NMOS sized like the stage 1 starving pair sets vbp.
.subckt replica vbn vbp vdd vss
xrn d vbn vss vss sg13_lv_nmos w={wsn1*nsn1*1e-6} l=0.13e-6 ng={nsn1}
vir vbp d 0
xrp vbp vbp vdd vdd sg13_lv_pmos w={wsp1*nsp1*1e-6} l=0.13e-6 ng={nsp1}
.ends
