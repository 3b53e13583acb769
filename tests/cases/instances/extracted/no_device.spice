* no_device, extracted by Magic, written by hand
.subckt no_device in out vdd vss
Rfloat0 in 0 1e15
Cw0 out vss 2.5e-15
.ends no_device
