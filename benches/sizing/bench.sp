* Delay line testbench

* Expects from the case deck: corner .lib, temp, and the parameters
* vdd, vb, kmir, vbpfix, tg, kp, tstop and the sizes.
.include cell.sp

* Supplies and bias
* The line sees vbp through an ideal copy, so the replica is not kicked.
vdd vdd 0 {vdd}
vbn vbn 0 {vb}
xrep vbn vbpr vdd 0 replica
bvbp vbp 0 v={kmir}*v(vbpr)+{vbpfix}

* Stimulus and line
vin din 0 pulse(0 {vdd} 0.1n 20p 20p {tstop/2} {2*tstop})
xl din tap0 tap7 vbn vbp vdd 0 line on={tg} kp={kp}

* Measure unit delays
.tran {tstop/4000} {tstop} 0 {tstop/4000}
.meas tran dfall trig v(tap0) val={vdd/2} fall=1 targ v(tap7) val={vdd/2} fall=1
.meas tran drise trig v(tap0) val={vdd/2} rise=1 targ v(tap7) val={vdd/2} rise=1
.meas tran iref find i(v.xrep.vir) at=0
.meas tran vbpv find v(vbp) at=0

.control
set num_threads=1
.endc
