v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_gate_drive_series.tcl; do not edit}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minverter_n1 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l0_2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l0_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Minverter_p1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1_1 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 180 0 0 0 {name=l1_2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -30 0 1 {name=l1_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l1_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Minverter_n2 l=0.13u w=10.5u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2_1 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 0 0 0 {name=l2_2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 30 0 1 {name=l2_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l2_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Minverter_p2 l=0.13u w=21u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l3_1 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 580 0 0 0 {name=l3_2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 620 -30 0 1 {name=l3_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l3_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minverter_n3 l=0.13u w=30u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l4_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l4_2 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 30 0 1 {name=l4_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l4_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Minverter_p3 l=0.13u w=60u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l5_2 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1020 -30 0 1 {name=l5_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l5_4 sig_type=std_logic lab=vdd}
C {ipin.sym} -200 -200 0 0 {name=p_in lab=in}
C {opin.sym} -200 -180 0 0 {name=p_out lab=out}
C {iopin.sym} -200 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p_vss lab=vss}
