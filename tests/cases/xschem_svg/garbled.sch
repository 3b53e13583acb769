v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {uwb_inverter.sym} 0 0 0 0 {name=xinverter}
this line is no xschem record
C {uwb_inverter.sym} 0 200 0 0 {name=xsecond
