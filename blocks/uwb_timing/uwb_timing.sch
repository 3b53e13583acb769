v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line} -80 -160 0 0 0.4 0.4 {}
T {Bias and trim} -80 160 0 0 0.4 0.4 {}
C {ipin.sym} -400 -120 0 0 {name=p_din lab=din}
C {ipin.sym} -400 -90 0 0 {name=p_trim2 lab=trim[2]}
C {ipin.sym} -400 -60 0 0 {name=p_trim1 lab=trim[1]}
C {ipin.sym} -400 -30 0 0 {name=p_trim0 lab=trim[0]}
C {ipin.sym} -400 0 0 0 {name=p_sel1_2 lab=sel1[2]}
C {ipin.sym} -400 30 0 0 {name=p_sel1_1 lab=sel1[1]}
C {ipin.sym} -400 60 0 0 {name=p_sel1_0 lab=sel1[0]}
C {ipin.sym} -400 90 0 0 {name=p_sel2_2 lab=sel2[2]}
C {ipin.sym} -400 120 0 0 {name=p_sel2_1 lab=sel2[1]}
C {ipin.sym} -400 150 0 0 {name=p_sel2_0 lab=sel2[0]}
C {ipin.sym} -400 180 0 0 {name=p_rsel2 lab=rsel[2]}
C {ipin.sym} -400 210 0 0 {name=p_rsel1 lab=rsel[1]}
C {ipin.sym} -400 240 0 0 {name=p_rsel0 lab=rsel[0]}
C {ipin.sym} -400 270 0 0 {name=p_rfin lab=rfin}
C {opin.sym} -400 300 0 0 {name=p_pulse lab=pulse}
C {opin.sym} -400 330 0 0 {name=p_rfout lab=rfout}
C {iopin.sym} -400 360 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 390 0 0 {name=p_vss lab=vss}
C {uwb_inverter.sym} 0 -10 0 0 {name=xbuffer}
C {lab_pin.sym} -80 -20 0 0 {name=l_din sig_type=std_logic lab=din}
C {lab_pin.sym} 0 -60 0 0 {name=l_buffer_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l_buffer_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -20 0 1 {name=l_buffer_out sig_type=std_logic lab=line_in}
C {uwb_delay_cell.sym} 240 0 0 0 {name=xu1}
C {lab_pin.sym} 160 -20 0 0 {name=l_u1_in sig_type=std_logic lab=tap0}
C {lab_pin.sym} 160 0 0 0 {name=l_u1_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 160 20 0 0 {name=l_u1_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 -60 0 0 {name=l_u1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 60 0 0 {name=l_u1_vss sig_type=std_logic lab=vss}
N 320 -20 400 -20 {lab=tap1}
C {uwb_delay_cell.sym} 480 0 0 0 {name=xu2}
C {lab_pin.sym} 400 -20 0 0 {name=l_u2_in sig_type=std_logic lab=tap1}
C {lab_pin.sym} 400 0 0 0 {name=l_u2_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 20 0 0 {name=l_u2_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -60 0 0 {name=l_u2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l_u2_vss sig_type=std_logic lab=vss}
N 560 -20 640 -20 {lab=tap2}
C {uwb_delay_cell.sym} 720 0 0 0 {name=xu3}
C {lab_pin.sym} 640 -20 0 0 {name=l_u3_in sig_type=std_logic lab=tap2}
C {lab_pin.sym} 640 0 0 0 {name=l_u3_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 20 0 0 {name=l_u3_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -60 0 0 {name=l_u3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 60 0 0 {name=l_u3_vss sig_type=std_logic lab=vss}
N 800 -20 880 -20 {lab=tap3}
C {uwb_delay_cell.sym} 960 0 0 0 {name=xu4}
C {lab_pin.sym} 880 -20 0 0 {name=l_u4_in sig_type=std_logic lab=tap3}
C {lab_pin.sym} 880 0 0 0 {name=l_u4_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 20 0 0 {name=l_u4_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 -60 0 0 {name=l_u4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 60 0 0 {name=l_u4_vss sig_type=std_logic lab=vss}
N 1040 -20 1120 -20 {lab=tap4}
C {uwb_delay_cell.sym} 1200 0 0 0 {name=xu5}
C {lab_pin.sym} 1120 -20 0 0 {name=l_u5_in sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1120 0 0 0 {name=l_u5_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 20 0 0 {name=l_u5_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 -60 0 0 {name=l_u5_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 60 0 0 {name=l_u5_vss sig_type=std_logic lab=vss}
N 1280 -20 1360 -20 {lab=tap5}
C {uwb_delay_cell.sym} 1440 0 0 0 {name=xu6}
C {lab_pin.sym} 1360 -20 0 0 {name=l_u6_in sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1360 0 0 0 {name=l_u6_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1360 20 0 0 {name=l_u6_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 -60 0 0 {name=l_u6_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 60 0 0 {name=l_u6_vss sig_type=std_logic lab=vss}
N 1520 -20 1600 -20 {lab=tap6}
C {uwb_delay_cell.sym} 1680 0 0 0 {name=xu7}
C {lab_pin.sym} 1600 -20 0 0 {name=l_u7_in sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1600 0 0 0 {name=l_u7_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1600 20 0 0 {name=l_u7_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 -60 0 0 {name=l_u7_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 60 0 0 {name=l_u7_vss sig_type=std_logic lab=vss}
N 1760 -20 1840 -20 {lab=tap7}
C {lab_pin.sym} 1840 -20 0 1 {name=l_tap7 sig_type=std_logic lab=tap7}
C {uwb_bias_ref.sym} 0 300 0 0 {name=xbias_ref}
C {lab_pin.sym} -80 270 0 0 {name=l_ref_ref sig_type=std_logic lab=ref}
C {lab_pin.sym} -80 290 0 0 {name=l_ref_b2b sig_type=std_logic lab=b2b}
C {lab_pin.sym} -80 310 0 0 {name=l_ref_b0 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} -80 330 0 0 {name=l_ref_b1 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 80 270 0 1 {name=l_ref_out sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 230 0 0 {name=l_ref_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l_ref_vss sig_type=std_logic lab=vss}
C {uwb_bias_vbp.sym} 400 300 0 0 {name=xbias_vbp}
C {lab_pin.sym} 320 270 0 0 {name=l_vbp_ref sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 290 0 0 {name=l_vbp_b0 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 320 310 0 0 {name=l_vbp_b1 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 320 330 0 0 {name=l_vbp_b2 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 480 270 0 1 {name=l_vbp_out sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 230 0 0 {name=l_vbp_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 370 0 0 {name=l_vbp_vss sig_type=std_logic lab=vss}
C {uwb_bias_vbn.sym} 800 300 0 0 {name=xbias_vbn}
C {lab_pin.sym} 720 270 0 0 {name=l_vbn_ref sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 290 0 0 {name=l_vbn_b0b sig_type=std_logic lab=b0b}
C {lab_pin.sym} 720 310 0 0 {name=l_vbn_b1b sig_type=std_logic lab=b1b}
C {lab_pin.sym} 720 330 0 0 {name=l_vbn_b2b sig_type=std_logic lab=b2b}
C {lab_pin.sym} 800 230 0 0 {name=l_vbn_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 370 0 0 {name=l_vbn_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1160 290 0 0 {name=xtrim0}
C {lab_pin.sym} 1080 280 0 0 {name=l_trim0_in sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1240 280 0 1 {name=l_trim0_out sig_type=std_logic lab=b0b}
C {lab_pin.sym} 1160 240 0 0 {name=l_trim0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 340 0 0 {name=l_trim0_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1400 290 0 0 {name=xtrim1}
C {lab_pin.sym} 1320 280 0 0 {name=l_trim1_in sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1480 280 0 1 {name=l_trim1_out sig_type=std_logic lab=b1b}
C {lab_pin.sym} 1400 240 0 0 {name=l_trim1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 340 0 0 {name=l_trim1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1640 290 0 0 {name=xtrim2}
C {lab_pin.sym} 1560 280 0 0 {name=l_trim2_in sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1720 280 0 1 {name=l_trim2_out sig_type=std_logic lab=b2b}
C {lab_pin.sym} 1640 240 0 0 {name=l_trim2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 340 0 0 {name=l_trim2_vss sig_type=std_logic lab=vss}
T {Mux t1} -80 500 0 0 0.4 0.4 {}
C {uwb_mux_leaf_min.sym} 0 640 0 0 {name=xt1_l1_0}
C {lab_pin.sym} -80 610 0 0 {name=l_t1_l1_0_a sig_type=std_logic lab=tap1}
C {lab_pin.sym} -80 630 0 0 {name=l_t1_l1_0_b sig_type=std_logic lab=tap0}
C {lab_pin.sym} -80 650 0 0 {name=l_t1_l1_0_s sig_type=std_logic lab=sel1[0]}
C {lab_pin.sym} -80 670 0 0 {name=l_t1_l1_0_sb sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} 80 610 0 1 {name=l_t1_l1_0_y sig_type=std_logic lab=t1_level1_0}
C {lab_pin.sym} 0 570 0 0 {name=l_t1_l1_0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 710 0 0 {name=l_t1_l1_0_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 240 640 0 0 {name=xt1_l1_1}
C {lab_pin.sym} 160 610 0 0 {name=l_t1_l1_1_a sig_type=std_logic lab=tap3}
C {lab_pin.sym} 160 630 0 0 {name=l_t1_l1_1_b sig_type=std_logic lab=tap2}
C {lab_pin.sym} 160 650 0 0 {name=l_t1_l1_1_s sig_type=std_logic lab=sel1[0]}
C {lab_pin.sym} 160 670 0 0 {name=l_t1_l1_1_sb sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} 320 610 0 1 {name=l_t1_l1_1_y sig_type=std_logic lab=t1_level1_1}
C {lab_pin.sym} 240 570 0 0 {name=l_t1_l1_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 710 0 0 {name=l_t1_l1_1_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 480 640 0 0 {name=xt1_l1_2}
C {lab_pin.sym} 400 610 0 0 {name=l_t1_l1_2_a sig_type=std_logic lab=tap5}
C {lab_pin.sym} 400 630 0 0 {name=l_t1_l1_2_b sig_type=std_logic lab=tap4}
C {lab_pin.sym} 400 650 0 0 {name=l_t1_l1_2_s sig_type=std_logic lab=sel1[0]}
C {lab_pin.sym} 400 670 0 0 {name=l_t1_l1_2_sb sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} 560 610 0 1 {name=l_t1_l1_2_y sig_type=std_logic lab=t1_level1_2}
C {lab_pin.sym} 480 570 0 0 {name=l_t1_l1_2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 710 0 0 {name=l_t1_l1_2_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 720 640 0 0 {name=xt1_l1_3}
C {lab_pin.sym} 640 610 0 0 {name=l_t1_l1_3_a sig_type=std_logic lab=tap7}
C {lab_pin.sym} 640 630 0 0 {name=l_t1_l1_3_b sig_type=std_logic lab=tap6}
C {lab_pin.sym} 640 650 0 0 {name=l_t1_l1_3_s sig_type=std_logic lab=sel1[0]}
C {lab_pin.sym} 640 670 0 0 {name=l_t1_l1_3_sb sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} 800 610 0 1 {name=l_t1_l1_3_y sig_type=std_logic lab=t1_level1_3}
C {lab_pin.sym} 720 570 0 0 {name=l_t1_l1_3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 710 0 0 {name=l_t1_l1_3_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 960 640 0 0 {name=xt1_l2_0}
C {lab_pin.sym} 880 610 0 0 {name=l_t1_l2_0_a sig_type=std_logic lab=t1_level1_1}
C {lab_pin.sym} 880 630 0 0 {name=l_t1_l2_0_b sig_type=std_logic lab=t1_level1_0}
C {lab_pin.sym} 880 650 0 0 {name=l_t1_l2_0_s sig_type=std_logic lab=sel1[1]}
C {lab_pin.sym} 880 670 0 0 {name=l_t1_l2_0_sb sig_type=std_logic lab=t1_sel1b}
C {lab_pin.sym} 1040 610 0 1 {name=l_t1_l2_0_y sig_type=std_logic lab=t1_level2_0}
C {lab_pin.sym} 960 570 0 0 {name=l_t1_l2_0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 710 0 0 {name=l_t1_l2_0_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 1200 640 0 0 {name=xt1_l2_1}
C {lab_pin.sym} 1120 610 0 0 {name=l_t1_l2_1_a sig_type=std_logic lab=t1_level1_3}
C {lab_pin.sym} 1120 630 0 0 {name=l_t1_l2_1_b sig_type=std_logic lab=t1_level1_2}
C {lab_pin.sym} 1120 650 0 0 {name=l_t1_l2_1_s sig_type=std_logic lab=sel1[1]}
C {lab_pin.sym} 1120 670 0 0 {name=l_t1_l2_1_sb sig_type=std_logic lab=t1_sel1b}
C {lab_pin.sym} 1280 610 0 1 {name=l_t1_l2_1_y sig_type=std_logic lab=t1_level2_1}
C {lab_pin.sym} 1200 570 0 0 {name=l_t1_l2_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 710 0 0 {name=l_t1_l2_1_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 1440 640 0 0 {name=xt1_l3}
C {lab_pin.sym} 1360 610 0 0 {name=l_t1_l3_a sig_type=std_logic lab=t1_level2_1}
C {lab_pin.sym} 1360 630 0 0 {name=l_t1_l3_b sig_type=std_logic lab=t1_level2_0}
C {lab_pin.sym} 1360 650 0 0 {name=l_t1_l3_s sig_type=std_logic lab=sel1[2]}
C {lab_pin.sym} 1360 670 0 0 {name=l_t1_l3_sb sig_type=std_logic lab=t1_sel2b}
C {lab_pin.sym} 1520 610 0 1 {name=l_t1_l3_y sig_type=std_logic lab=t1}
C {lab_pin.sym} 1440 570 0 0 {name=l_t1_l3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 710 0 0 {name=l_t1_l3_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1680 640 0 0 {name=xt1_inv0}
C {lab_pin.sym} 1600 630 0 0 {name=l_t1_inv0_in sig_type=std_logic lab=sel1[0]}
C {lab_pin.sym} 1760 630 0 1 {name=l_t1_inv0_out sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} 1680 590 0 0 {name=l_t1_inv0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 690 0 0 {name=l_t1_inv0_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1920 640 0 0 {name=xt1_inv1}
C {lab_pin.sym} 1840 630 0 0 {name=l_t1_inv1_in sig_type=std_logic lab=sel1[1]}
C {lab_pin.sym} 2000 630 0 1 {name=l_t1_inv1_out sig_type=std_logic lab=t1_sel1b}
C {lab_pin.sym} 1920 590 0 0 {name=l_t1_inv1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 690 0 0 {name=l_t1_inv1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 2160 640 0 0 {name=xt1_inv2}
C {lab_pin.sym} 2080 630 0 0 {name=l_t1_inv2_in sig_type=std_logic lab=sel1[2]}
C {lab_pin.sym} 2240 630 0 1 {name=l_t1_inv2_out sig_type=std_logic lab=t1_sel2b}
C {lab_pin.sym} 2160 590 0 0 {name=l_t1_inv2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 690 0 0 {name=l_t1_inv2_vss sig_type=std_logic lab=vss}
T {Mux t2} -80 820 0 0 0.4 0.4 {}
C {uwb_mux_leaf_min.sym} 0 960 0 0 {name=xt2_l1_0}
C {lab_pin.sym} -80 930 0 0 {name=l_t2_l1_0_a sig_type=std_logic lab=tap1}
C {lab_pin.sym} -80 950 0 0 {name=l_t2_l1_0_b sig_type=std_logic lab=tap0}
C {lab_pin.sym} -80 970 0 0 {name=l_t2_l1_0_s sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} -80 990 0 0 {name=l_t2_l1_0_sb sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 80 930 0 1 {name=l_t2_l1_0_y sig_type=std_logic lab=t2_level1_0}
C {lab_pin.sym} 0 890 0 0 {name=l_t2_l1_0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l_t2_l1_0_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 240 960 0 0 {name=xt2_l1_1}
C {lab_pin.sym} 160 930 0 0 {name=l_t2_l1_1_a sig_type=std_logic lab=tap3}
C {lab_pin.sym} 160 950 0 0 {name=l_t2_l1_1_b sig_type=std_logic lab=tap2}
C {lab_pin.sym} 160 970 0 0 {name=l_t2_l1_1_s sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} 160 990 0 0 {name=l_t2_l1_1_sb sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 320 930 0 1 {name=l_t2_l1_1_y sig_type=std_logic lab=t2_level1_1}
C {lab_pin.sym} 240 890 0 0 {name=l_t2_l1_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1030 0 0 {name=l_t2_l1_1_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 480 960 0 0 {name=xt2_l1_2}
C {lab_pin.sym} 400 930 0 0 {name=l_t2_l1_2_a sig_type=std_logic lab=tap5}
C {lab_pin.sym} 400 950 0 0 {name=l_t2_l1_2_b sig_type=std_logic lab=tap4}
C {lab_pin.sym} 400 970 0 0 {name=l_t2_l1_2_s sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} 400 990 0 0 {name=l_t2_l1_2_sb sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 560 930 0 1 {name=l_t2_l1_2_y sig_type=std_logic lab=t2_level1_2}
C {lab_pin.sym} 480 890 0 0 {name=l_t2_l1_2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1030 0 0 {name=l_t2_l1_2_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 720 960 0 0 {name=xt2_l1_3}
C {lab_pin.sym} 640 930 0 0 {name=l_t2_l1_3_a sig_type=std_logic lab=tap7}
C {lab_pin.sym} 640 950 0 0 {name=l_t2_l1_3_b sig_type=std_logic lab=tap6}
C {lab_pin.sym} 640 970 0 0 {name=l_t2_l1_3_s sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} 640 990 0 0 {name=l_t2_l1_3_sb sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 800 930 0 1 {name=l_t2_l1_3_y sig_type=std_logic lab=t2_level1_3}
C {lab_pin.sym} 720 890 0 0 {name=l_t2_l1_3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1030 0 0 {name=l_t2_l1_3_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 960 960 0 0 {name=xt2_l2_0}
C {lab_pin.sym} 880 930 0 0 {name=l_t2_l2_0_a sig_type=std_logic lab=t2_level1_1}
C {lab_pin.sym} 880 950 0 0 {name=l_t2_l2_0_b sig_type=std_logic lab=t2_level1_0}
C {lab_pin.sym} 880 970 0 0 {name=l_t2_l2_0_s sig_type=std_logic lab=sel2[1]}
C {lab_pin.sym} 880 990 0 0 {name=l_t2_l2_0_sb sig_type=std_logic lab=t2_sel1b}
C {lab_pin.sym} 1040 930 0 1 {name=l_t2_l2_0_y sig_type=std_logic lab=t2_level2_0}
C {lab_pin.sym} 960 890 0 0 {name=l_t2_l2_0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1030 0 0 {name=l_t2_l2_0_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 1200 960 0 0 {name=xt2_l2_1}
C {lab_pin.sym} 1120 930 0 0 {name=l_t2_l2_1_a sig_type=std_logic lab=t2_level1_3}
C {lab_pin.sym} 1120 950 0 0 {name=l_t2_l2_1_b sig_type=std_logic lab=t2_level1_2}
C {lab_pin.sym} 1120 970 0 0 {name=l_t2_l2_1_s sig_type=std_logic lab=sel2[1]}
C {lab_pin.sym} 1120 990 0 0 {name=l_t2_l2_1_sb sig_type=std_logic lab=t2_sel1b}
C {lab_pin.sym} 1280 930 0 1 {name=l_t2_l2_1_y sig_type=std_logic lab=t2_level2_1}
C {lab_pin.sym} 1200 890 0 0 {name=l_t2_l2_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1030 0 0 {name=l_t2_l2_1_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf.sym} 1440 960 0 0 {name=xt2_l3}
C {lab_pin.sym} 1360 930 0 0 {name=l_t2_l3_a sig_type=std_logic lab=t2_level2_1}
C {lab_pin.sym} 1360 950 0 0 {name=l_t2_l3_b sig_type=std_logic lab=t2_level2_0}
C {lab_pin.sym} 1360 970 0 0 {name=l_t2_l3_s sig_type=std_logic lab=sel2[2]}
C {lab_pin.sym} 1360 990 0 0 {name=l_t2_l3_sb sig_type=std_logic lab=t2_sel2b}
C {lab_pin.sym} 1520 930 0 1 {name=l_t2_l3_y sig_type=std_logic lab=t2}
C {lab_pin.sym} 1440 890 0 0 {name=l_t2_l3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1030 0 0 {name=l_t2_l3_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1680 960 0 0 {name=xt2_inv0}
C {lab_pin.sym} 1600 950 0 0 {name=l_t2_inv0_in sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} 1760 950 0 1 {name=l_t2_inv0_out sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 1680 910 0 0 {name=l_t2_inv0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1010 0 0 {name=l_t2_inv0_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 1920 960 0 0 {name=xt2_inv1}
C {lab_pin.sym} 1840 950 0 0 {name=l_t2_inv1_in sig_type=std_logic lab=sel2[1]}
C {lab_pin.sym} 2000 950 0 1 {name=l_t2_inv1_out sig_type=std_logic lab=t2_sel1b}
C {lab_pin.sym} 1920 910 0 0 {name=l_t2_inv1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1010 0 0 {name=l_t2_inv1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 2160 960 0 0 {name=xt2_inv2}
C {lab_pin.sym} 2080 950 0 0 {name=l_t2_inv2_in sig_type=std_logic lab=sel2[2]}
C {lab_pin.sym} 2240 950 0 1 {name=l_t2_inv2_out sig_type=std_logic lab=t2_sel2b}
C {lab_pin.sym} 2160 910 0 0 {name=l_t2_inv2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1010 0 0 {name=l_t2_inv2_vss sig_type=std_logic lab=vss}
C {uwb_delay_cell.sym} 240 -300 0 0 {name=xu0}
C {lab_pin.sym} 160 -320 0 0 {name=l_u0_in sig_type=std_logic lab=line_in}
C {lab_pin.sym} 160 -300 0 0 {name=l_u0_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 160 -280 0 0 {name=l_u0_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -320 0 1 {name=l_u0_out sig_type=std_logic lab=tap0}
C {lab_pin.sym} 240 -360 0 0 {name=l_u0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -240 0 0 {name=l_u0_vss sig_type=std_logic lab=vss}
T {Select compare} -80 1140 0 0 0.4 0.4 {}
C {uwb_mux_leaf_min.sym} 0 1280 0 0 {name=xcmp_gt0}
C {lab_pin.sym} -80 1250 0 0 {name=l_cmp_gt0_a sig_type=std_logic lab=t1_sel0b}
C {lab_pin.sym} -80 1270 0 0 {name=l_cmp_gt0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1290 0 0 {name=l_cmp_gt0_s sig_type=std_logic lab=sel2[0]}
C {lab_pin.sym} -80 1310 0 0 {name=l_cmp_gt0_sb sig_type=std_logic lab=t2_sel0b}
C {lab_pin.sym} 80 1250 0 1 {name=l_cmp_gt0_y sig_type=std_logic lab=gt0}
C {lab_pin.sym} 0 1210 0 0 {name=l_cmp_gt0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1350 0 0 {name=l_cmp_gt0_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 240 1280 0 0 {name=xcmp_eq1}
C {lab_pin.sym} 160 1250 0 0 {name=l_cmp_eq1_a sig_type=std_logic lab=t1_sel1b}
C {lab_pin.sym} 160 1270 0 0 {name=l_cmp_eq1_b sig_type=std_logic lab=sel1[1]}
C {lab_pin.sym} 160 1290 0 0 {name=l_cmp_eq1_s sig_type=std_logic lab=t2_sel1b}
C {lab_pin.sym} 160 1310 0 0 {name=l_cmp_eq1_sb sig_type=std_logic lab=sel2[1]}
C {lab_pin.sym} 320 1250 0 1 {name=l_cmp_eq1_y sig_type=std_logic lab=eq1}
C {lab_pin.sym} 240 1210 0 0 {name=l_cmp_eq1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1350 0 0 {name=l_cmp_eq1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 480 1280 0 0 {name=xcmp_eq1_inv}
C {lab_pin.sym} 400 1270 0 0 {name=l_cmp_eq1_inv_in sig_type=std_logic lab=eq1}
C {lab_pin.sym} 560 1270 0 1 {name=l_cmp_eq1_inv_out sig_type=std_logic lab=eq1b}
C {lab_pin.sym} 480 1230 0 0 {name=l_cmp_eq1_inv_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1330 0 0 {name=l_cmp_eq1_inv_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 720 1280 0 0 {name=xcmp_gt1}
C {lab_pin.sym} 640 1250 0 0 {name=l_cmp_gt1_a sig_type=std_logic lab=sel2[1]}
C {lab_pin.sym} 640 1270 0 0 {name=l_cmp_gt1_b sig_type=std_logic lab=gt0}
C {lab_pin.sym} 640 1290 0 0 {name=l_cmp_gt1_s sig_type=std_logic lab=eq1b}
C {lab_pin.sym} 640 1310 0 0 {name=l_cmp_gt1_sb sig_type=std_logic lab=eq1}
C {lab_pin.sym} 800 1250 0 1 {name=l_cmp_gt1_y sig_type=std_logic lab=gt1}
C {lab_pin.sym} 720 1210 0 0 {name=l_cmp_gt1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1350 0 0 {name=l_cmp_gt1_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 960 1280 0 0 {name=xcmp_eq2}
C {lab_pin.sym} 880 1250 0 0 {name=l_cmp_eq2_a sig_type=std_logic lab=t1_sel2b}
C {lab_pin.sym} 880 1270 0 0 {name=l_cmp_eq2_b sig_type=std_logic lab=sel1[2]}
C {lab_pin.sym} 880 1290 0 0 {name=l_cmp_eq2_s sig_type=std_logic lab=t2_sel2b}
C {lab_pin.sym} 880 1310 0 0 {name=l_cmp_eq2_sb sig_type=std_logic lab=sel2[2]}
C {lab_pin.sym} 1040 1250 0 1 {name=l_cmp_eq2_y sig_type=std_logic lab=eq2}
C {lab_pin.sym} 960 1210 0 0 {name=l_cmp_eq2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1350 0 0 {name=l_cmp_eq2_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 1200 1280 0 0 {name=xcmp_eq2_inv}
C {lab_pin.sym} 1120 1270 0 0 {name=l_cmp_eq2_inv_in sig_type=std_logic lab=eq2}
C {lab_pin.sym} 1280 1270 0 1 {name=l_cmp_eq2_inv_out sig_type=std_logic lab=eq2b}
C {lab_pin.sym} 1200 1230 0 0 {name=l_cmp_eq2_inv_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1330 0 0 {name=l_cmp_eq2_inv_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_min.sym} 1440 1280 0 0 {name=xcmp_gt2}
C {lab_pin.sym} 1360 1250 0 0 {name=l_cmp_gt2_a sig_type=std_logic lab=sel2[2]}
C {lab_pin.sym} 1360 1270 0 0 {name=l_cmp_gt2_b sig_type=std_logic lab=gt1}
C {lab_pin.sym} 1360 1290 0 0 {name=l_cmp_gt2_s sig_type=std_logic lab=eq2b}
C {lab_pin.sym} 1360 1310 0 0 {name=l_cmp_gt2_sb sig_type=std_logic lab=eq2}
C {lab_pin.sym} 1520 1250 0 1 {name=l_cmp_gt2_y sig_type=std_logic lab=gt2}
C {lab_pin.sym} 1440 1210 0 0 {name=l_cmp_gt2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1350 0 0 {name=l_cmp_gt2_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 1680 1280 0 0 {name=xcmp_en1}
C {lab_pin.sym} 1600 1270 0 0 {name=l_cmp_en1_in sig_type=std_logic lab=gt2}
C {lab_pin.sym} 1760 1270 0 1 {name=l_cmp_en1_out sig_type=std_logic lab=enb}
C {lab_pin.sym} 1680 1230 0 0 {name=l_cmp_en1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1330 0 0 {name=l_cmp_en1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 1920 1280 0 0 {name=xcmp_en2}
C {lab_pin.sym} 1840 1270 0 0 {name=l_cmp_en2_in sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1270 0 1 {name=l_cmp_en2_out sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 1230 0 0 {name=l_cmp_en2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1330 0 0 {name=l_cmp_en2_vss sig_type=std_logic lab=vss}
T {AND gate} -80 1460 0 0 0.4 0.4 {}
C {uwb_inverter_small.sym} 0 1600 0 0 {name=xand_r1}
C {lab_pin.sym} -80 1590 0 0 {name=l_and_r1_in sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 1590 0 1 {name=l_and_r1_out sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 0 1550 0 0 {name=l_and_r1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1650 0 0 {name=l_and_r1_vss sig_type=std_logic lab=vss}
C {uwb_inverter.sym} 240 1600 0 0 {name=xand_r1b}
C {lab_pin.sym} 160 1590 0 0 {name=l_and_r1b_in sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 320 1590 0 1 {name=l_and_r1b_out sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 240 1550 0 0 {name=l_and_r1b_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1650 0 0 {name=l_and_r1b_vss sig_type=std_logic lab=vss}
C {uwb_inverter.sym} 480 1600 0 0 {name=xand_s}
C {lab_pin.sym} 400 1590 0 0 {name=l_and_s_in sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 560 1590 0 1 {name=l_and_s_out sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 480 1550 0 0 {name=l_and_s_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1650 0 0 {name=l_and_s_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_gate.sym} 720 1600 0 0 {name=xand_sb}
C {lab_pin.sym} 640 1570 0 0 {name=l_and_sb_a sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 640 1590 0 0 {name=l_and_sb_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1610 0 0 {name=l_and_sb_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1630 0 0 {name=l_and_sb_sb sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1570 0 1 {name=l_and_sb_y sig_type=std_logic lab=gate_sb}
C {lab_pin.sym} 720 1530 0 0 {name=l_and_sb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1670 0 0 {name=l_and_sb_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 0 1800 0 0 {name=xand_r2}
C {lab_pin.sym} -80 1790 0 0 {name=l_and_r2_in sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 1790 0 1 {name=l_and_r2_out sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 0 1750 0 0 {name=l_and_r2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1850 0 0 {name=l_and_r2_vss sig_type=std_logic lab=vss}
C {uwb_inverter.sym} 240 1800 0 0 {name=xand_r2b}
C {lab_pin.sym} 160 1790 0 0 {name=l_and_r2b_in sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 320 1790 0 1 {name=l_and_r2b_out sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 240 1750 0 0 {name=l_and_r2b_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1850 0 0 {name=l_and_r2b_vss sig_type=std_logic lab=vss}
C {uwb_inverter.sym} 480 1800 0 0 {name=xand_dummy}
C {lab_pin.sym} 400 1790 0 0 {name=l_and_dummy_in sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 560 1790 0 1 {name=l_and_dummy_out sig_type=std_logic lab=t2_spare}
C {lab_pin.sym} 480 1750 0 0 {name=l_and_dummy_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1850 0 0 {name=l_and_dummy_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 720 1800 0 0 {name=xand_l1}
C {lab_pin.sym} 640 1790 0 0 {name=l_and_l1_in sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 800 1790 0 1 {name=l_and_l1_out sig_type=std_logic lab=t2_d1}
C {lab_pin.sym} 720 1750 0 0 {name=l_and_l1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1850 0 0 {name=l_and_l1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 960 1800 0 0 {name=xand_l2}
C {lab_pin.sym} 880 1790 0 0 {name=l_and_l2_in sig_type=std_logic lab=t2_d1}
C {lab_pin.sym} 1040 1790 0 1 {name=l_and_l2_out sig_type=std_logic lab=t2_d2}
C {lab_pin.sym} 960 1750 0 0 {name=l_and_l2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1850 0 0 {name=l_and_l2_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 1200 1800 0 0 {name=xand_l3}
C {lab_pin.sym} 1120 1790 0 0 {name=l_and_l3_in sig_type=std_logic lab=t2_d2}
C {lab_pin.sym} 1280 1790 0 1 {name=l_and_l3_out sig_type=std_logic lab=t2_d3}
C {lab_pin.sym} 1200 1750 0 0 {name=l_and_l3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1850 0 0 {name=l_and_l3_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 1440 1800 0 0 {name=xand_l4}
C {lab_pin.sym} 1360 1790 0 0 {name=l_and_l4_in sig_type=std_logic lab=t2_d3}
C {lab_pin.sym} 1520 1790 0 1 {name=l_and_l4_out sig_type=std_logic lab=t2_d4}
C {lab_pin.sym} 1440 1750 0 0 {name=l_and_l4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1850 0 0 {name=l_and_l4_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_gate.sym} 1680 1800 0 0 {name=xand_a}
C {lab_pin.sym} 1600 1770 0 0 {name=l_and_a_a sig_type=std_logic lab=t2_d4}
C {lab_pin.sym} 1600 1790 0 0 {name=l_and_a_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1810 0 0 {name=l_and_a_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1830 0 0 {name=l_and_a_sb sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1770 0 1 {name=l_and_a_y sig_type=std_logic lab=t2_d}
C {lab_pin.sym} 1680 1730 0 0 {name=l_and_a_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1870 0 0 {name=l_and_a_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_gate.sym} 1920 1600 0 0 {name=xand_g}
C {lab_pin.sym} 1840 1570 0 0 {name=l_and_g_a sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1590 0 0 {name=l_and_g_b sig_type=std_logic lab=t2_d}
C {lab_pin.sym} 1840 1610 0 0 {name=l_and_g_s sig_type=std_logic lab=gate_sb}
C {lab_pin.sym} 1840 1630 0 0 {name=l_and_g_sb sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 2000 1570 0 1 {name=l_and_g_y sig_type=std_logic lab=gate_and}
C {lab_pin.sym} 1920 1530 0 0 {name=l_and_g_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1670 0 0 {name=l_and_g_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 2160 1600 0 0 {name=xand_o1}
C {lab_pin.sym} 2080 1590 0 0 {name=l_and_o1_in sig_type=std_logic lab=gate_and}
C {lab_pin.sym} 2240 1590 0 1 {name=l_and_o1_out sig_type=std_logic lab=gate_o}
C {lab_pin.sym} 2160 1550 0 0 {name=l_and_o1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1650 0 0 {name=l_and_o1_vss sig_type=std_logic lab=vss}
C {uwb_inverter.sym} 2400 1600 0 0 {name=xand_o2}
C {lab_pin.sym} 2320 1590 0 0 {name=l_and_o2_in sig_type=std_logic lab=gate_o}
C {lab_pin.sym} 2480 1590 0 1 {name=l_and_o2_out sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 2400 1550 0 0 {name=l_and_o2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 1650 0 0 {name=l_and_o2_vss sig_type=std_logic lab=vss}
C {uwb_mux_leaf_gate.sym} 2640 1600 0 0 {name=xand_hold}
C {lab_pin.sym} 2560 1570 0 0 {name=l_and_hold_a sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 1590 0 0 {name=l_and_hold_b sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 2560 1610 0 0 {name=l_and_hold_s sig_type=std_logic lab=enb}
C {lab_pin.sym} 2560 1630 0 0 {name=l_and_hold_sb sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 1570 0 1 {name=l_and_hold_y sig_type=std_logic lab=and_out}
C {lab_pin.sym} 2640 1530 0 0 {name=l_and_hold_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 1670 0 0 {name=l_and_hold_vss sig_type=std_logic lab=vss}
T {Pulse buffers} -80 2000 0 0 0.4 0.4 {}
C {uwb_inverter_small.sym} 0 2140 0 0 {name=xbuf_p1}
C {lab_pin.sym} -80 2130 0 0 {name=l_buf_p1_in sig_type=std_logic lab=and_out}
C {lab_pin.sym} 80 2130 0 1 {name=l_buf_p1_out sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 0 2090 0 0 {name=l_buf_p1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2190 0 0 {name=l_buf_p1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 240 2140 0 0 {name=xbuf_p2}
C {lab_pin.sym} 160 2130 0 0 {name=l_buf_p2_in sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 320 2130 0 1 {name=l_buf_p2_out sig_type=std_logic lab=pulse}
C {lab_pin.sym} 240 2090 0 0 {name=l_buf_p2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2190 0 0 {name=l_buf_p2_vss sig_type=std_logic lab=vss}
C {uwb_inverter_small.sym} 480 2140 0 0 {name=xbuf_d1}
C {lab_pin.sym} 400 2130 0 0 {name=l_buf_d1_in sig_type=std_logic lab=and_out}
C {lab_pin.sym} 560 2130 0 1 {name=l_buf_d1_out sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 480 2090 0 0 {name=l_buf_d1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2190 0 0 {name=l_buf_d1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 720 2140 0 0 {name=xbuf_d2}
C {lab_pin.sym} 640 2130 0 0 {name=l_buf_d2_in sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 800 2130 0 1 {name=l_buf_d2_out sig_type=std_logic lab=ladder_in}
C {lab_pin.sym} 720 2090 0 0 {name=l_buf_d2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2190 0 0 {name=l_buf_d2_vss sig_type=std_logic lab=vss}
T {Gate drive} 960 1990 0 0 0.4 0.4 {}
C {uwb_gate.sym} 1100 2140 0 0 {name=xgatedrive}
C {lab_pin.sym} 1000 2090 0 0 {name=l_gatedrive_in sig_type=std_logic lab=ladder_in}
C {lab_pin.sym} 1000 2110 0 0 {name=l_gatedrive_rsel2 sig_type=std_logic lab=rsel[2]}
C {lab_pin.sym} 1000 2130 0 0 {name=l_gatedrive_rsel1 sig_type=std_logic lab=rsel[1]}
C {lab_pin.sym} 1000 2150 0 0 {name=l_gatedrive_rsel0 sig_type=std_logic lab=rsel[0]}
C {lab_pin.sym} 1000 2170 0 0 {name=l_gatedrive_rfin sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1200 2170 0 1 {name=l_gatedrive_rfout sig_type=std_logic lab=rfout}
C {lab_pin.sym} 1200 2110 0 1 {name=l_gatedrive_gate sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 2130 0 1 {name=l_gatedrive_gate_shunt sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 1100 2040 0 0 {name=l_gatedrive_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2240 0 0 {name=l_gatedrive_vss sig_type=std_logic lab=vss}
