* Gate drive testbench

* Expects from the case deck: corner libraries, temp, the subckts drive,
* ladder_series and ladder_shunt, and the parameters vdd, bypass0 to bypass2,
* cwire, tdelay, thold, tstop and steps.
.include cell.sp

* Supplies and code
* bypass0 to bypass2 are 1 where the rsel bit is 0.
vdd vdd 0 {vdd}
von0 on0 0 {vdd*bypass0}
von1 on1 0 {vdd*bypass1}
von2 on2 0 {vdd*bypass2}
voff0 off0 0 {vdd*(1-bypass0)}
voff1 off1 0 {vdd*(1-bypass1)}
voff2 off2 0 {vdd*(1-bypass2)}

* Stimulus and drivers
vin pulse_in 0 pulse(0 {vdd} {tdelay} 50p 50p {thold} {4*tstop})
xdrive pulse_in drive drive_shunt vdd 0 drive

* Ladders, wiring and switch
xseries drive gate on0 on1 on2 off0 off1 off2 vdd 0 ladder_series
xshunt drive_shunt gate_shunt on0 on1 on2 off0 off1 off2 vdd 0 ladder_shunt
cgate gate 0 {cwire}
cgate_shunt gate_shunt 0 {cwire}
xswitch rfin rfout gate gate_shunt 0 rf_switch
rin rfin 0 50
rout rfout 0 50

* Ladder copies at rsel 7
* Each copy has every bypass gate off and carries 0.1 V, which gives its resistance.
vseries_top series_top 0 0.1
xseries_copy series_top series_end 0 0 0 vdd vdd vdd vdd 0 ladder_series
vseries_end series_end 0 0
vshunt_top shunt_top 0 0.1
xshunt_copy shunt_top shunt_end 0 0 0 vdd vdd vdd vdd 0 ladder_shunt
vshunt_end shunt_end 0 0

* Measure edges, delays, settled levels and ladder currents
.tran {tstop/steps} {tstop} 0 {tstop/steps}
.meas tran gate_rise trig v(gate) val={0.1*vdd} rise=1 td={tdelay/2} targ v(gate) val={0.9*vdd} rise=1 td={tdelay/2}
.meas tran gate_fall trig v(gate) val={0.9*vdd} fall=1 td={tdelay/2} targ v(gate) val={0.1*vdd} fall=1 td={tdelay/2}
.meas tran shunt_rise trig v(gate_shunt) val={0.1*vdd} rise=1 td={tdelay/2} targ v(gate_shunt) val={0.9*vdd} rise=1 td={tdelay/2}
.meas tran shunt_fall trig v(gate_shunt) val={0.9*vdd} fall=1 td={tdelay/2} targ v(gate_shunt) val={0.1*vdd} fall=1 td={tdelay/2}
.meas tran gate_on trig v(pulse_in) val={vdd/2} rise=1 targ v(gate) val={vdd/2} rise=1 td={tdelay/2}
.meas tran shunt_off trig v(pulse_in) val={vdd/2} rise=1 targ v(gate_shunt) val={vdd/2} fall=1 td={tdelay/2}
.meas tran gate_off trig v(pulse_in) val={vdd/2} fall=1 targ v(gate) val={vdd/2} fall=1 td={tdelay/2}
.meas tran shunt_on trig v(pulse_in) val={vdd/2} fall=1 targ v(gate_shunt) val={vdd/2} rise=1 td={tdelay/2}
.meas tran gate_high find v(gate) at={tdelay+thold}
.meas tran shunt_low find v(gate_shunt) at={tdelay+thold}
.meas tran gate_low find v(gate) at={tstop}
.meas tran shunt_high find v(gate_shunt) at={tstop}
.meas tran series_current find i(vseries_end) at={tdelay/2}
.meas tran shunt_current find i(vshunt_end) at={tdelay/2}

.control
set num_threads=1
.endc
