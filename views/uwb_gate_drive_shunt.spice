* uwb_gate_drive_shunt: written by tupra from cells/uwb_gate_drive_shunt.tcl; do not edit
.subckt uwb_gate_drive_shunt in out vdd vss
XMinverter_n1 stage1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XMinverter_p1 stage1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMinverter_n2 stage2 stage1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=6
XMinverter_p2 stage2 stage1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6
XMinverter_n3 stage3 stage2 vss vss sg13_lv_nmos w=9u l=0.13u ng=12
XMinverter_p3 stage3 stage2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=12
XMinverter_n4 out stage3 vss vss sg13_lv_nmos w=15u l=0.13u ng=20
XMinverter_p4 out stage3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=20
.ends uwb_gate_drive_shunt
