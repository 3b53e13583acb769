v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolation and insertion loss of uwb_timing at 4 GHz, 50 ohm source and load} -400 -300 0 0 0.4 0.4 {}
C {uwb_timing.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} -100 -70 0 0 {name=l_trim2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -50 0 0 {name=l_trim1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -30 0 0 {name=l_trim0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -10 0 0 {name=l_sel1_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 10 0 0 {name=l_sel1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l_sel1_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 50 0 0 {name=l_sel2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 70 0 0 {name=l_sel2_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 90 0 0 {name=l_sel2_0 sig_type=std_logic lab=vdd}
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
C {vsource.sym} -300 400 0 0 {name=vdin value="pwl(0 0 \{start\} 0 \{start+edge\} \{vdd*on\})" savecurrent=false}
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
C {vsource.sym} 200 400 0 0 {name=vcarrier value="dc 0 ac \{acvolts\} sin(0 \{amplitude*carrier\} 4g)" savecurrent=false}
C {lab_pin.sym} 200 370 0 0 {name=l_vcarrier_p sig_type=std_logic lab=source}
C {lab_pin.sym} 200 430 0 0 {name=l_vcarrier_m sig_type=std_logic lab=0}
C {res.sym} 300 400 0 0 {name=rsource value=50 footprint=1206 device=resistor}
C {lab_pin.sym} 300 370 0 0 {name=l_rsource_p sig_type=std_logic lab=source}
C {lab_pin.sym} 300 430 0 0 {name=l_rsource_m sig_type=std_logic lab=rfin}
C {res.sym} 400 400 0 0 {name=rload value=50 footprint=1206 device=resistor}
C {lab_pin.sym} 400 370 0 0 {name=l_rload_p sig_type=std_logic lab=rfout}
C {lab_pin.sym} 400 430 0 0 {name=l_rload_m sig_type=std_logic lab=0}
C {code_shown.sym} 300 -260 0 0 {name=control only_toplevel=false value="
* Defaults for a run outside signoff, which sets vdd itself
.param vdd=1.2 rsel=0 on=0 carrier=1 amplitude=0.4 acvolts=0 start=0.1n edge=20p

* The carrier is 0.4 V peak behind 50 ohm, so 0.2 V at rfout is the matched through
* level. benches/rf/post.sh reads 4 whole cycles of each table, from 1 ns in the off runs
* and from 7.5 ns in the on run. Each run goes on for one more period, which
* benches/rf/settle.sh reads to show that the window has settled.
* The step of 7.8125 ps puts 32 samples in a period. Against 64 samples, the isolation at
* codes 0 and 7 moved by up to 0.016 dB at 32 and by up to 0.075 dB at 16.
*
* The on run reads the flat top of the longest pulse (trim code 0, sel1 = 0, sel2 = 7)
* at rsel 0. A probe without the carrier first finds the flat top, from the later of
* gate at 90 % and gate_shunt at 10 % to the earlier of their returns. The flat top
* begins at 6.4 ns at ss, -40 C and ends at 10.4 ns at ff, 125 C. Unless the window and
* its extra period stay 0.5 ns inside it, the deck writes no on table and the post fails.
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
let step = 7.8125e-12
let window_start = 7.5e-9
let later_end = 8.75e-9
let margin_ns = 0.5

* Run each rsel code off, din low
* Set the code by altering its sources, since a reset would parse the block again,
* 1.6 s a code.
let supply = @vvdd[dc]
compose rsel2_bits values 0 0 0 0 1 1 1 1
compose rsel1_bits values 0 0 1 1 0 0 1 1
compose rsel0_bits values 0 1 0 1 0 1 0 1
save v(rfout)
foreach code 0 1 2 3 4 5 6 7
  let level = rsel2_bits[$code] * supply
  alter vrsel2 dc = $&level
  let level = rsel1_bits[$code] * supply
  alter vrsel1 dc = $&level
  let level = rsel0_bits[$code] * supply
  alter vrsel0 dc = $&level
  tran $&step 2.25n 0 $&step
  rusage tranpoints trantime
  linearize v(rfout)
  wrdata off_rsel\{$code\}.txt v(rfout)
end

* Probe the switch gates at rsel 0, carrier off
alterparam on = 1
alterparam carrier = 0
reset
save v(xdut.gate) v(xdut.gate_shunt) v(vdd)
tran 0.25n 40n 0 0.25n
rusage tranpoints trantime
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran gate_on when v(xdut.gate)=$&high rise=1
meas tran shunt_off when v(xdut.gate_shunt)=$&low fall=1
meas tran gate_off when v(xdut.gate)=$&high fall=1
meas tran shunt_on when v(xdut.gate_shunt)=$&low rise=1

* Check the window against the flat top
let flat_start = gate_on
if shunt_off gt flat_start
  let flat_start = shunt_off
end
let flat_end = gate_off
if shunt_on lt flat_end
  let flat_end = shunt_on
end
let flat_top_lead_ns = (window_start - flat_start) * 1e9
let flat_top_lag_ns = (flat_end - later_end) * 1e9
print flat_top_lead_ns
print flat_top_lag_ns
let slack_ns = flat_top_lead_ns
if flat_top_lag_ns lt slack_ns
  let slack_ns = flat_top_lag_ns
end

* Run the flat top with the carrier
if slack_ns lt margin_ns
  echo rf: the on window is less than 0.5 ns inside the flat top and no on table is written
else
  alterparam carrier = 1
  reset
  save v(rfout)
  tran $&step 8.75n 0 $&step
  rusage tranpoints trantime
  linearize v(rfout)
  wrdata on.txt v(rfout)
end

* Print the time points and seconds of the whole run
rusage all
quit
.endc
"}
