* Select pairs of uwb_timing, eight with sel1 = group, over both din edges

.param before={group + 7 - 8*floor((group + 7)/8)}
.param lead=1.5n
.csparam vhalf={vdd/2}
.csparam steps={steps}
.csparam first={8*group}
.csparam window={window}
.csparam lead={lead}
.csparam high={high}

* Supplies and trim
vdd vdd 0 {vdd}
vt0 trim_0 0 {vdd*(code - 2*floor(code/2))}
vt1 trim_1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim_2 0 {vdd*floor(code/4)}

* Selects
* Window 0 holds the pair before the group (sel1 one lower, sel2 = 7), so that the change into
* the group's first pair is seen too. Pair 8 group + n then has window n + 1.
vs20 sel2_0 0 pulse({vdd} 0 {window} 20p 20p {window} {2*window})
vs21 sel2_1 0 pulse({vdd} 0 {window} 20p 20p {2*window} {4*window})
vs22 sel2_2 0 pulse({vdd} 0 {window} 20p 20p {4*window} {8*window})
vs10 sel1_0 0 pwl(0 {vdd*(before - 2*floor(before/2))} {window} {vdd*(before - 2*floor(before/2))}
+ {window + 20p} {vdd*(group - 2*floor(group/2))})
vs11 sel1_1 0 pwl(0 {vdd*(floor(before/2) - 2*floor(before/4))} {window} {vdd*(floor(before/2) - 2*floor(before/4))}
+ {window + 20p} {vdd*(floor(group/2) - 2*floor(group/4))})
vs12 sel1_2 0 pwl(0 {vdd*floor(before/4)} {window} {vdd*floor(before/4)} {window + 20p} {vdd*floor(group/4)})

* Data, rising lead into each pair's window and high for high
vin din 0 pulse(0 {vdd} {window + lead} 20p 20p {high} {window})

* Probe or pad load
cpulse pulse 0 20f

.control
set num_threads=1
let tstop = 9*window
let tstep = tstop/steps
tran $&tstep $&tstop 0 $&tstep

let vdd2 = 2*vhalf
print vdd2

* Measure the peaks of each pair: select change, din rise and din fall
* The rise window lasts until din falls, so a slow wanted pulse that outlasts it shows in the fall window.
foreach n 0 1 2 3 4 5 6 7
  let p = first + $n
  let t0 = ($n + 1)*window
  let t1 = t0 + lead
  let t2 = t1 + high
  let t3 = t0 + window
  meas tran peak_gate_set_p{$&p} max v($gate) from=$&t0 to=$&t1
  meas tran peak_pulse_set_p{$&p} max v(pulse) from=$&t0 to=$&t1
  meas tran peak_gate_rise_p{$&p} max v($gate) from=$&t1 to=$&t2
  meas tran peak_pulse_rise_p{$&p} max v(pulse) from=$&t1 to=$&t2
  meas tran peak_gate_fall_p{$&p} max v($gate) from=$&t2 to=$&t3
  meas tran peak_pulse_fall_p{$&p} max v(pulse) from=$&t2 to=$&t3
  meas tran width_pulse_p{$&p} trig v(pulse) val=$&vhalf td=$&t1 rise=1 targ v(pulse) val=$&vhalf td=$&t1 fall=1
end
quit
.endc
