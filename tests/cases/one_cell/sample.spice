* sample: one cell for the one-cell check
.subckt sample in out vdd vss
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sample
