* Three ones of uwb_timing, sel1 = 0, sel2 = 7

.param start=10n
.csparam vhalf={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam steps={steps}
.csparam start={start}
.csparam period={period}
.csparam high={high}

* Supplies, trim and selects
vdd vdd 0 {vdd}
vt0 trim_0 0 {vdd*(code - 2*floor(code/2))}
vt1 trim_1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim_2 0 {vdd*floor(code/4)}
vs10 sel1_0 0 0
vs11 sel1_1 0 0
vs12 sel1_2 0 0
vs20 sel2_0 0 {vdd}
vs21 sel2_1 0 {vdd}
vs22 sel2_2 0 {vdd}

* Three ones, one a period, din high for high
vin din 0 pwl(0 0 {start} 0 {start + 20p} {vdd} {start + high} {vdd} {start + high + 20p} 0
+ {start + period} 0 {start + period + 20p} {vdd} {start + period + high} {vdd} {start + period + high + 20p} 0
+ {start + 2*period} 0 {start + 2*period + 20p} {vdd} {start + 2*period + high} {vdd}
+ {start + 2*period + high + 20p} 0)

* Probe or pad load
cpulse pulse 0 20f

.control
set num_threads=1
let tstop = start + 3*period
let tstep = tstop/steps
tran $&tstep $&tstop 0 $&tstep

let vdd2 = 2*vhalf
print vdd2
meas tran quiet_n0 max v(pulse) from=0 to=$&start

* Measure each one: its pulse while din is high, anything after that pulse, anything while din is low
* The window after the pulse opens one fall time past its 10 % crossing, clear of the pulse's own tail.
foreach n 1 2 3
  let rise = start + ($n - 1)*period
  let fall = rise + high
  let next = rise + period
  meas tran peak_n{$n} max v(pulse) from=$&rise to=$&fall
  meas tran width_n{$n} trig v(pulse) val=$&vhalf td=$&rise rise=1 targ v(pulse) val=$&vhalf td=$&rise fall=1
  meas tran edge_rise_n{$n} trig v(pulse) val=$&v10 td=$&rise rise=1 targ v(pulse) val=$&v90 td=$&rise rise=1
  meas tran edge_fall_n{$n} trig v(pulse) val=$&v90 td=$&rise fall=1 targ v(pulse) val=$&v10 td=$&rise fall=1
  meas tran end_n{$n} when v(pulse)=$&v10 td=$&rise fall=1
  let after = end_n{$n} + edge_fall_n{$n}
  meas tran after_n{$n} max v(pulse) from=$&after to=$&fall
  meas tran quiet_n{$n} max v(pulse) from=$&fall to=$&next
end
quit
.endc
