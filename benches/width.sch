v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse width of uwb_timing over trim codes and k} -400 -300 0 0 0.4 0.4 {}
C {uwb_timing.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} -100 -70 0 0 {name=l_trim2 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -100 -50 0 0 {name=l_trim1 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -100 -30 0 0 {name=l_trim0 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -100 -10 0 0 {name=l_sel1_2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 10 0 0 {name=l_sel1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l_sel1_0 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 50 0 0 {name=l_sel2_2 sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} -100 70 0 0 {name=l_sel2_1 sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} -100 90 0 0 {name=l_sel2_0 sig_type=std_logic lab=sel2_0}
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
C {vsource.sym} -300 400 0 0 {name=vdin value="pwl(0 0 \{start\} 0 \{start+edge\} \{vdd\})" savecurrent=false}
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
C {vsource.sym} 100 400 0 0 {name=vsel2_2 value="\{vdd*(floor(k/4) - 2*floor(k/8))\}" savecurrent=false}
C {lab_pin.sym} 100 370 0 0 {name=l_vsel2_2_p sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} 100 430 0 0 {name=l_vsel2_2_m sig_type=std_logic lab=0}
C {vsource.sym} 200 400 0 0 {name=vsel2_1 value="\{vdd*(floor(k/2) - 2*floor(k/4))\}" savecurrent=false}
C {lab_pin.sym} 200 370 0 0 {name=l_vsel2_1_p sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} 200 430 0 0 {name=l_vsel2_1_m sig_type=std_logic lab=0}
C {vsource.sym} 300 400 0 0 {name=vsel2_0 value="\{vdd*(k - 2*floor(k/2))\}" savecurrent=false}
C {lab_pin.sym} 300 370 0 0 {name=l_vsel2_0_p sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 300 430 0 0 {name=l_vsel2_0_m sig_type=std_logic lab=0}
C {code_shown.sym} 300 -260 0 0 {name=control only_toplevel=false value="
* Defaults for a run outside signoff, which sets vdd itself
.param vdd=1.2 code=7 k=1 start=0.1n edge=20p

* Widths at vdd/2 on pulse, each setting from rest
* Every transient starts from the operating point with the code and sel2 = k applied and
* sel1 = 0, and din rises once. Pulses of the transmitter are 100 ns or more apart, which
* the bias nets need to settle, so the width from rest is the one that counts.
*
* For each code a coarse probe at k = 7, over a window bounded by the slowest corner,
* measures the fall of every tap and the path from tap7 to the end of the pulse at this
* corner. Each setting then runs to one unit and 0.1 ns after its pulse should end, at
* per_unit steps a unit and never over 5 ps at code 7. The path through the muxes and the
* gate row takes up to 1.7 ns at code 7 and about two units at code 0.
* A failed probe prints each width of its code as a word, which the reader refuses.
*
* Tighten the relative tolerance, because at the default the widths at the DAC codes moved
* by up to 75 ps between 20 and 80 steps a unit; at 1e-4 the figures agree within
* 1 ps for 5 % more time points.
.options reltol=1e-4
.control
set num_threads=1
option noinit
compose bound values 3.4e-9 2.2e-9 1.25e-9 1.06e-9 0.83e-9 0.55e-9 0.35e-9 0.19e-9
let per_unit = 20
let probe_steps = 150
let finest = 5e-12

foreach code 0 1 2 3 4 5 6 7
  * Probe the line at k = 7
  alterparam code = $code
  alterparam k = 7
  reset
  let probe_stop = 10 * bound[$code] + 4e-9
  let probe_step = probe_stop / probe_steps
  tran $&probe_step $&probe_stop 0 $&probe_step
  let half = v(vdd)[0] / 2
  let stops = unitvec(8) * 0
  let step = 0
  meas tran probe_start when v(din)=$&half rise=1
  meas tran probe_end when v(pulse)=$&half fall=1
  foreach k 0 1 2 3 4 5 6 7
    meas tran probe_tap\{$k\} when v(xdut.tap\{$k\})=$&half fall=1
  end
  let unit = (probe_tap7 - probe_tap0) / 7
  let path = probe_end - probe_tap7
  let step = unit / per_unit
  if $code eq 7
    if step gt finest
      let step = finest
    end
  end
  foreach k 1 2 3 4 5 6 7
    let stops[$k] = probe_tap\{$k\} + path + unit + 0.1e-9
  end
  let stops_k = stops[1,7]
  set stops = ( $&stops_k )
  set fine = $&step

  * Run each k from rest
  foreach k 1 2 3 4 5 6 7
    let stop = $stops[$k]
    if stop le 0
      echo width_c\{$code\}_k\{$k\} = probe_failed
    else
      alterparam k = $k
      reset
      tran $fine $&stop 0 $fine
      let half = v(vdd)[0] / 2
      meas tran width_c\{$code\}_k\{$k\} trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
    end
  end
end
quit
.endc
"}
