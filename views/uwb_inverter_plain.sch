v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_inverter_plain.tcl; do not edit}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minverter_n1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l0_2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l0_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mdummy_n11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l1_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l1_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Minverter_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l2_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l2_2 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l2_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l2_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mdummy_p11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l3_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l3_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l3_4 sig_type=std_logic lab=vdd}
C {ipin.sym} -200 -200 0 0 {name=p_in lab=in}
C {opin.sym} -200 -180 0 0 {name=p_out lab=out}
C {iopin.sym} -200 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p_vss lab=vss}
