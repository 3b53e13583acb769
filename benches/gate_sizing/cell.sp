* Gate drive cells

* Unstarved inverter, even finger count
* As in uwb_inverter, the starving devices have four times the inverter fingers
* and their gates at the rails, and both row-end dummies sit on the source.
.subckt inverter_even in out vdd vss f=2
xsn nsource vdd vss vss sg13_lv_nmos w={0.75e-6*4*f} l=0.13e-6 ng={4*f}
xin out in nsource vss sg13_lv_nmos w={0.75e-6*f} l=0.13e-6 ng={f}
xdn1 vss vss nsource vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1
xdn2 nsource vss vss vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1
xsp psource vss vdd vdd sg13_lv_pmos w={1.5e-6*4*f} l=0.13e-6 ng={4*f}
xip out in psource vdd sg13_lv_pmos w={1.5e-6*f} l=0.13e-6 ng={f}
xdp1 vdd vdd psource vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1
xdp2 psource vdd vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1
.ends

* Unstarved inverter, odd finger count
* With an odd count the row ends on the output, so the second dummy sits there.
.subckt inverter_odd in out vdd vss f=1
xsn nsource vdd vss vss sg13_lv_nmos w={0.75e-6*4*f} l=0.13e-6 ng={4*f}
xin out in nsource vss sg13_lv_nmos w={0.75e-6*f} l=0.13e-6 ng={f}
xdn1 vss vss nsource vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1
xdn2 out vss vss vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1
xsp psource vss vdd vdd sg13_lv_pmos w={1.5e-6*4*f} l=0.13e-6 ng={4*f}
xip out in psource vdd sg13_lv_pmos w={1.5e-6*f} l=0.13e-6 ng={f}
xdp1 vdd vdd psource vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1
xdp2 out vdd vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1
.ends

* Plain inverter, even finger count
* The delay_cell primitive's stage without starving devices; the row ends on the rail.
.subckt plain_even in out vdd vss f=2
xin out in vss vss sg13_lv_nmos w={0.75e-6*f} l=0.13e-6 ng={f}
xip out in vdd vdd sg13_lv_pmos w={1.5e-6*f} l=0.13e-6 ng={f}
.ends

* Plain inverter, odd finger count
* The row ends on the output, so the dummy there is live.
.subckt plain_odd in out vdd vss f=1
xin out in vss vss sg13_lv_nmos w={0.75e-6*f} l=0.13e-6 ng={f}
xdn out vss vss vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1
xip out in vdd vdd sg13_lv_pmos w={1.5e-6*f} l=0.13e-6 ng={f}
xdp out vdd vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1
.ends

* Bypass transmission gate
* on is high to bypass the segment, off its complement.
.subckt bypass a b on off vdd vss f=16
xn a on b vss sg13_lv_nmos w={0.75e-6*f} l=0.13e-6 ng={f}
xp a off b vdd sg13_lv_pmos w={1.5e-6*f} l=0.13e-6 ng={f}
.ends

* RF switch
.subckt rf_switch rfin rfout gs gsh vss
xseries rfin gs rfout vss sg13_lv_nmos w=48e-6 l=0.13e-6 ng=16
xshunt rfout gsh vss vss sg13_lv_nmos w=24e-6 l=0.13e-6 ng=8
.ends
