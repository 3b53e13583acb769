v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit delay of uwb_timing at trim codes 7 and 0} -400 -300 0 0 0.4 0.4 {}
C {uwb_timing.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} -100 -70 0 0 {name=l_trim2 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -100 -50 0 0 {name=l_trim1 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 -30 0 0 {name=l_trim0 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -100 -10 0 0 {name=l_sel1_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 10 0 0 {name=l_sel1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l_sel1_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 50 0 0 {name=l_sel2_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 70 0 0 {name=l_sel2_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 90 0 0 {name=l_sel2_0 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -90 0 1 {name=l_pulse sig_type=std_logic lab=pulse}
C {lab_pin.sym} 0 -140 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 210 0 0 {name=l_vss sig_type=std_logic lab=0}
C {lab_pin.sym} -100 110 0 0 {name=l_rsel2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 130 0 0 {name=l_rsel1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 150 0 0 {name=l_rsel0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 170 0 0 {name=l_rfin sig_type=std_logic lab=0}
C {lab_pin.sym} 100 170 0 1 {name=l_rfout sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l_vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 430 0 0 {name=l_vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 400 0 0 {name=vdin value="pulse(0 \{vdd\} \{start\} \{edge\} \{edge\} \{window/2\} \{2*window\})" savecurrent=false}
C {lab_pin.sym} -300 370 0 0 {name=l_vdin_p sig_type=std_logic lab=din}
C {lab_pin.sym} -300 430 0 0 {name=l_vdin_m sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=vtrim2 value="\{vdd*(floor(code/4) - 2*floor(code/8))\}" savecurrent=false}
C {lab_pin.sym} -200 370 0 0 {name=l_vtrim2_p sig_type=std_logic lab=trim2}
C {lab_pin.sym} -200 430 0 0 {name=l_vtrim2_m sig_type=std_logic lab=0}
C {vsource.sym} -100 400 0 0 {name=vtrim1 value="\{vdd*(floor(code/2) - 2*floor(code/4))\}" savecurrent=false}
C {lab_pin.sym} -100 370 0 0 {name=l_vtrim1_p sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 430 0 0 {name=l_vtrim1_m sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=vtrim0 value="\{vdd*(code - 2*floor(code/2))\}" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l_vtrim0_p sig_type=std_logic lab=trim0}
C {lab_pin.sym} 0 430 0 0 {name=l_vtrim0_m sig_type=std_logic lab=0}
C {code_shown.sym} 300 -260 0 0 {name=control only_toplevel=false value="
* Defaults for a run outside signoff, which sets vdd itself
.param vdd=1.2 code=7 window=10n start=0.2n edge=20p

* Crossings at vdd/2, named by din edge
* The buffer inverts and the units do not, so a rising din makes tap0 and tap7 fall.
* The step is 5 ps at code 7 and 32 ps at code 0, and the integrator refines it on the
* edges. Tap7 lags din by eight units, so after each din edge the fast window holds eight
* units of 0.6 ns and the slow window eight units of 7 ns. The slowest mismatch sample at
* ss, -40 C had a slow unit of 4.33 ns in a draw of 20, and the window leaves room for it.
.control
set num_threads=1

* Run the fast end, code 7
tran 5p 10n 0 5p
let half = v(vdd)[0] / 2
meas tran fast_tap0_rise when v(xdut.tap0)=$&half fall=1
meas tran fast_tap7_rise when v(xdut.tap7)=$&half fall=1
meas tran fast_tap0_fall when v(xdut.tap0)=$&half rise=1 td=5n
meas tran fast_tap7_fall when v(xdut.tap7)=$&half rise=1 td=5n

* Run the slow end, code 0
alterparam code=0
alterparam window=112n
reset
tran 32p 112n 0 32p
let half = v(vdd)[0] / 2
meas tran slow_tap0_rise when v(xdut.tap0)=$&half fall=1
meas tran slow_tap7_rise when v(xdut.tap7)=$&half fall=1
meas tran slow_tap0_fall when v(xdut.tap0)=$&half rise=1 td=56n
meas tran slow_tap7_fall when v(xdut.tap7)=$&half rise=1 td=56n
quit
.endc
"}
