* uwb_gate_drive_series: written by tupra from cells/uwb_gate_drive_series.tcl; do not edit
.subckt uwb_gate_drive_series in out vdd vss
XMinverter_n1 stage1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=4
XMinverter_p1 stage1 in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMinverter_n2 stage2 stage1 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=14
XMinverter_p2 stage2 stage1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=14
XMinverter_n3 out stage2 vss vss sg13_lv_nmos w=30u l=0.13u ng=40
XMinverter_p3 out stage2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=40
.ends uwb_gate_drive_series
