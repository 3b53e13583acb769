v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_ladder_shunt.tcl; do not edit}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbypass_n0 l=0.13u w=7.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l0_2 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 30 0 1 {name=l0_3 sig_type=std_logic lab=node1}
C {lab_pin.sym} 20 0 0 1 {name=l0_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mbypass_p0 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l1_2 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 -30 0 1 {name=l1_3 sig_type=std_logic lab=node1}
C {lab_pin.sym} 220 0 0 1 {name=l1_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mbypass_n1 l=0.13u w=7.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2_1 sig_type=std_logic lab=node1}
C {lab_pin.sym} 380 0 0 0 {name=l2_2 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 420 30 0 1 {name=l2_3 sig_type=std_logic lab=node2}
C {lab_pin.sym} 420 0 0 1 {name=l2_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mbypass_p1 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l3_1 sig_type=std_logic lab=node1}
C {lab_pin.sym} 580 0 0 0 {name=l3_2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 -30 0 1 {name=l3_3 sig_type=std_logic lab=node2}
C {lab_pin.sym} 620 0 0 1 {name=l3_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mbypass_n2 l=0.13u w=7.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l4_1 sig_type=std_logic lab=node2}
C {lab_pin.sym} 780 0 0 0 {name=l4_2 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 820 30 0 1 {name=l4_3 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 0 0 1 {name=l4_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mbypass_p2 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5_1 sig_type=std_logic lab=node2}
C {lab_pin.sym} 980 0 0 0 {name=l5_2 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 -30 0 1 {name=l5_3 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 0 0 1 {name=l5_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mdummy_n0_1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l6_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l6_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l6_3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l6_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mdummy_n0_2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l7_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l7_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mdummy_p0_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l8_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 170 0 1 {name=l8_3 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 200 0 1 {name=l8_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mdummy_p0_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l9_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l9_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l9_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mdummy_n1_1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l10_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l10_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l10_3 sig_type=std_logic lab=node1}
C {lab_pin.sym} 820 200 0 1 {name=l10_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mdummy_n1_2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l11_1 sig_type=std_logic lab=node1}
C {lab_pin.sym} 980 200 0 0 {name=l11_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l11_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l11_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mdummy_p1_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l12_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l12_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l12_3 sig_type=std_logic lab=node1}
C {lab_pin.sym} 20 400 0 1 {name=l12_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mdummy_p1_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l13_1 sig_type=std_logic lab=node1}
C {lab_pin.sym} 180 400 0 0 {name=l13_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 370 0 1 {name=l13_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l13_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mdummy_n2_1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l14_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l14_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 430 0 1 {name=l14_3 sig_type=std_logic lab=node2}
C {lab_pin.sym} 420 400 0 1 {name=l14_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mdummy_n2_2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l15_1 sig_type=std_logic lab=node2}
C {lab_pin.sym} 580 400 0 0 {name=l15_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l15_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l15_4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mdummy_p2_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l16_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l16_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 370 0 1 {name=l16_3 sig_type=std_logic lab=node2}
C {lab_pin.sym} 820 400 0 1 {name=l16_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mdummy_p2_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l17_1 sig_type=std_logic lab=node2}
C {lab_pin.sym} 980 400 0 0 {name=l17_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 370 0 1 {name=l17_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l17_4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=seg01 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l18_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 630 0 1 {name=l18_2 sig_type=std_logic lab=seg0_1}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=seg02 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l19_1 sig_type=std_logic lab=seg0_1}
C {lab_pin.sym} 200 630 0 1 {name=l19_2 sig_type=std_logic lab=node1}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=seg11 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l20_1 sig_type=std_logic lab=node1}
C {lab_pin.sym} 400 630 0 1 {name=l20_2 sig_type=std_logic lab=seg1_1}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=seg12 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l21_1 sig_type=std_logic lab=seg1_1}
C {lab_pin.sym} 600 630 0 1 {name=l21_2 sig_type=std_logic lab=seg1_2}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=seg13 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l22_1 sig_type=std_logic lab=seg1_2}
C {lab_pin.sym} 800 630 0 1 {name=l22_2 sig_type=std_logic lab=seg1_3}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=seg14 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l23_1 sig_type=std_logic lab=seg1_3}
C {lab_pin.sym} 1000 630 0 1 {name=l23_2 sig_type=std_logic lab=node2}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=seg21 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l24_1 sig_type=std_logic lab=node2}
C {lab_pin.sym} 0 830 0 1 {name=l24_2 sig_type=std_logic lab=seg2_1}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=seg22 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 1 {name=l25_1 sig_type=std_logic lab=seg2_1}
C {lab_pin.sym} 200 830 0 1 {name=l25_2 sig_type=std_logic lab=seg2_2}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=seg23 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l26_1 sig_type=std_logic lab=seg2_2}
C {lab_pin.sym} 400 830 0 1 {name=l26_2 sig_type=std_logic lab=seg2_3}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=seg24 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l27_1 sig_type=std_logic lab=seg2_3}
C {lab_pin.sym} 600 830 0 1 {name=l27_2 sig_type=std_logic lab=seg2_4}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=seg25 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 1 {name=l28_1 sig_type=std_logic lab=seg2_4}
C {lab_pin.sym} 800 830 0 1 {name=l28_2 sig_type=std_logic lab=seg2_5}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=seg26 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 1 {name=l29_1 sig_type=std_logic lab=seg2_5}
C {lab_pin.sym} 1000 830 0 1 {name=l29_2 sig_type=std_logic lab=seg2_6}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=seg27 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l30_1 sig_type=std_logic lab=seg2_6}
C {lab_pin.sym} 0 1030 0 1 {name=l30_2 sig_type=std_logic lab=seg2_7}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=seg28 w=0.5u l=1.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l31_1 sig_type=std_logic lab=seg2_7}
C {lab_pin.sym} 200 1030 0 1 {name=l31_2 sig_type=std_logic lab=y}
C {ipin.sym} -200 -200 0 0 {name=p_a lab=a}
C {opin.sym} -200 -180 0 0 {name=p_y lab=y}
C {ipin.sym} -200 -160 0 0 {name=p_b0 lab=b0}
C {ipin.sym} -200 -140 0 0 {name=p_b1 lab=b1}
C {ipin.sym} -200 -120 0 0 {name=p_b2 lab=b2}
C {ipin.sym} -200 -100 0 0 {name=p_b0b lab=b0b}
C {ipin.sym} -200 -80 0 0 {name=p_b1b lab=b1b}
C {ipin.sym} -200 -60 0 0 {name=p_b2b lab=b2b}
C {iopin.sym} -200 -40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p_vss lab=vss}
