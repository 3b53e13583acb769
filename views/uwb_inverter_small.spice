* uwb_inverter_small: written by tupra from cells/uwb_inverter_small.tcl; do not edit
.subckt uwb_inverter_small in out vdd vss
XMstarving_n1 nsource1 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XMinverter_n1 out in nsource1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n11 vss vss nsource1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n12 out vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMstarving_p1 psource1 vss vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMinverter_p1 out in psource1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p11 vdd vdd psource1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p12 out vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends uwb_inverter_small
