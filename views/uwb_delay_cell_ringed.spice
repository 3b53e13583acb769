* uwb_delay_cell_ringed: written by tupra from cells/uwb_delay_cell_ringed.tcl; do not edit
.subckt uwb_delay_cell_ringed in out vbn vbp vdd vss
XMstarving_n1 nsource1 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=8
XMinverter_n1 stage1 in nsource1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XMdummy_n11 vss vss nsource1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdummy_n12 nsource1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMstarving_p1 psource1 vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
XMinverter_p1 stage1 in psource1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMdummy_p11 vdd vdd psource1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdummy_p12 psource1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMstarving_n2 nsource2 vbn vss vss sg13_lv_nmos w=6u l=0.13u ng=8
XMinverter_n2 out stage1 nsource2 vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XMdummy_n21 vss vss nsource2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n22 nsource2 vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMstarving_p2 psource2 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
XMinverter_p2 out stage1 psource2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMdummy_p21 vdd vdd psource2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p22 psource2 vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends uwb_delay_cell_ringed
