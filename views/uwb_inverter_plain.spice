* uwb_inverter_plain: written by tupra from cells/uwb_inverter_plain.tcl; do not edit
.subckt uwb_inverter_plain in out vdd vss
XMinverter_n1 out in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n11 out vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMinverter_p1 out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p11 out vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends uwb_inverter_plain
