* uwb_mux_leaf_gate: written by tupra from cells/uwb_mux_leaf_gate.tcl; do not edit
.subckt uwb_mux_leaf_gate a b s sb y vdd vss
XMgate_a_n a s y vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMgate_a_p a sb y vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMgate_b_n b sb y vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMgate_b_p b s y vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMdummy_n1 vss vss y vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdummy_n2 y vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdummy_p1 vdd vdd y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMdummy_p2 y vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends uwb_mux_leaf_gate
