* uwb_ladder_shunt: written by tupra from cells/uwb_ladder_shunt.tcl; do not edit
.subckt uwb_ladder_shunt a y b0 b1 b2 b0b b1b b2b vdd vss
XMbypass_n0 a b0b node1 vss sg13_lv_nmos w=7.5u l=0.13u ng=10
XMbypass_p0 a b0 node1 vdd sg13_lv_pmos w=15u l=0.13u ng=10
XMbypass_n1 node1 b1b node2 vss sg13_lv_nmos w=7.5u l=0.13u ng=10
XMbypass_p1 node1 b1 node2 vdd sg13_lv_pmos w=15u l=0.13u ng=10
XMbypass_n2 node2 b2b y vss sg13_lv_nmos w=7.5u l=0.13u ng=10
XMbypass_p2 node2 b2 y vdd sg13_lv_pmos w=15u l=0.13u ng=10
XMdummy_n0_1 vss vss a vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n0_2 a vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_p0_1 vdd vdd a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p0_2 a vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_n1_1 vss vss node1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n1_2 node1 vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_p1_1 vdd vdd node1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p1_2 node1 vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_n2_1 vss vss node2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_n2_2 node2 vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdummy_p2_1 vdd vdd node2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMdummy_p2_2 node2 vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xseg01 a seg0_1 vss rppd w=0.5u l=1.15u b=0
Xseg02 seg0_1 node1 vss rppd w=0.5u l=1.15u b=0
Xseg11 node1 seg1_1 vss rppd w=0.5u l=1.15u b=0
Xseg12 seg1_1 seg1_2 vss rppd w=0.5u l=1.15u b=0
Xseg13 seg1_2 seg1_3 vss rppd w=0.5u l=1.15u b=0
Xseg14 seg1_3 node2 vss rppd w=0.5u l=1.15u b=0
Xseg21 node2 seg2_1 vss rppd w=0.5u l=1.15u b=0
Xseg22 seg2_1 seg2_2 vss rppd w=0.5u l=1.15u b=0
Xseg23 seg2_2 seg2_3 vss rppd w=0.5u l=1.15u b=0
Xseg24 seg2_3 seg2_4 vss rppd w=0.5u l=1.15u b=0
Xseg25 seg2_4 seg2_5 vss rppd w=0.5u l=1.15u b=0
Xseg26 seg2_5 seg2_6 vss rppd w=0.5u l=1.15u b=0
Xseg27 seg2_6 seg2_7 vss rppd w=0.5u l=1.15u b=0
Xseg28 seg2_7 y vss rppd w=0.5u l=1.15u b=0
.ends uwb_ladder_shunt
