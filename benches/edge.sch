v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate edges of uwb_timing at rsel 0 and 7, carrier off} -400 -300 0 0 0.4 0.4 {}
C {uwb_timing.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} -100 -70 0 0 {name=l_trim2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -50 0 0 {name=l_trim1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -30 0 0 {name=l_trim0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -10 0 0 {name=l_sel1_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 10 0 0 {name=l_sel1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l_sel1_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 50 0 0 {name=l_sel2_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 70 0 0 {name=l_sel2_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 90 0 0 {name=l_sel2_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 110 0 0 {name=l_rsel2 sig_type=std_logic lab=rsel2}
C {lab_pin.sym} -100 130 0 0 {name=l_rsel1 sig_type=std_logic lab=rsel1}
C {lab_pin.sym} -100 150 0 0 {name=l_rsel0 sig_type=std_logic lab=rsel0}
C {lab_pin.sym} -100 170 0 0 {name=l_rfin sig_type=std_logic lab=rfin}
C {lab_pin.sym} 100 -90 0 1 {name=l_pulse sig_type=std_logic lab=pulse}
C {lab_pin.sym} 100 170 0 1 {name=l_rfout sig_type=std_logic lab=rfout}
C {lab_pin.sym} 0 -140 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 210 0 0 {name=l_vss sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l_vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 430 0 0 {name=l_vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 400 0 0 {name=vdin value="pwl(0 0 \{start\} 0 \{start+edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 370 0 0 {name=l_vdin_p sig_type=std_logic lab=din}
C {lab_pin.sym} -300 430 0 0 {name=l_vdin_m sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=vrsel2 value="\{vdd*(floor(rsel/4) - 2*floor(rsel/8))\}" savecurrent=false}
C {lab_pin.sym} -200 370 0 0 {name=l_vrsel2_p sig_type=std_logic lab=rsel2}
C {lab_pin.sym} -200 430 0 0 {name=l_vrsel2_m sig_type=std_logic lab=0}
C {vsource.sym} -100 400 0 0 {name=vrsel1 value="\{vdd*(floor(rsel/2) - 2*floor(rsel/4))\}" savecurrent=false}
C {lab_pin.sym} -100 370 0 0 {name=l_vrsel1_p sig_type=std_logic lab=rsel1}
C {lab_pin.sym} -100 430 0 0 {name=l_vrsel1_m sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=vrsel0 value="\{vdd*(rsel - 2*floor(rsel/2))\}" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l_vrsel0_p sig_type=std_logic lab=rsel0}
C {lab_pin.sym} 0 430 0 0 {name=l_vrsel0_m sig_type=std_logic lab=0}
C {res.sym} 100 400 0 0 {name=rsource value=50 footprint=1206 device=resistor}
C {lab_pin.sym} 100 370 0 0 {name=l_rsource_p sig_type=std_logic lab=rfin}
C {lab_pin.sym} 100 430 0 0 {name=l_rsource_m sig_type=std_logic lab=0}
C {res.sym} 200 400 0 0 {name=rload value=50 footprint=1206 device=resistor}
C {lab_pin.sym} 200 370 0 0 {name=l_rload_p sig_type=std_logic lab=rfout}
C {lab_pin.sym} 200 430 0 0 {name=l_rload_m sig_type=std_logic lab=0}
C {code_shown.sym} 300 -260 0 0 {name=control only_toplevel=false value="
* Defaults for a run outside signoff, which sets vdd itself
.param vdd=1.2 rsel=0 start=0.1n edge=20p

* One din edge from rest at trim code 0 and k = 2. The pulse lasts 2.65 ns at
* ff, 125 C and 7.6 ns at ss, -40 C, long enough for the gate at rsel 7 to pass
* 90 % before it falls, and the 18 ns window takes the fall to 10 % at ss, -40 C.
* The carrier is off, so rfin and rfout see only their 50 ohm. The step is
* 10 ps at rsel 0, whose edges take 90 to 190 ps, and 25 ps at rsel 7.
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames

* Run the zero-resistance code
tran 10p 18n 0 10p
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran shunt_fast_fall trig v(xdut.gate_shunt) val=$&high fall=1 targ v(xdut.gate_shunt) val=$&low fall=1
meas tran shunt_fast_rise trig v(xdut.gate_shunt) val=$&low rise=1 targ v(xdut.gate_shunt) val=$&high rise=1
wrdata edge_rsel0.txt v(xdut.gate) v(xdut.gate_shunt) v(vdd)

* Run the largest resistance code
alterparam rsel=7
reset
tran 25p 18n 0 25p
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran shunt_slow_fall trig v(xdut.gate_shunt) val=$&high fall=1 targ v(xdut.gate_shunt) val=$&low fall=1
meas tran shunt_slow_rise trig v(xdut.gate_shunt) val=$&low rise=1 targ v(xdut.gate_shunt) val=$&high rise=1
wrdata edge_rsel7.txt v(xdut.gate) v(xdut.gate_shunt) v(vdd)
quit
.endc
"}
