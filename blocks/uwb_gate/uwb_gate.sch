v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_pulse_in lab=pulse_in}
C {ipin.sym} -400 -170 0 0 {name=p_rsel_2 lab=rsel[2]}
C {ipin.sym} -400 -140 0 0 {name=p_rsel_1 lab=rsel[1]}
C {ipin.sym} -400 -110 0 0 {name=p_rsel_0 lab=rsel[0]}
C {ipin.sym} -400 -80 0 0 {name=p_rfin lab=rfin}
C {opin.sym} -400 -50 0 0 {name=p_rfout lab=rfout}
C {opin.sym} -400 -20 0 0 {name=p_gate lab=gate}
C {opin.sym} -400 10 0 0 {name=p_gate_shunt lab=gate_shunt}
C {iopin.sym} -400 40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p_vss lab=vss}
C {uwb_inverter_plain.sym} -240 0 0 0 {name=xinput}
C {lab_pin.sym} -320 -10 0 0 {name=l_input_in sig_type=std_logic lab=pulse_in}
C {lab_pin.sym} -160 -10 0 1 {name=l_input_out sig_type=std_logic lab=buffered}
C {lab_pin.sym} -240 -50 0 0 {name=l_input_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 50 0 0 {name=l_input_vss sig_type=std_logic lab=vss}
C {uwb_gate_drive_series.sym} 0 0 0 0 {name=xdrive_series}
C {lab_pin.sym} -80 -10 0 0 {name=l_drive_series_in sig_type=std_logic lab=buffered}
C {lab_pin.sym} 80 -10 0 1 {name=l_drive_series_out sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 0 -50 0 0 {name=l_drive_series_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 50 0 0 {name=l_drive_series_vss sig_type=std_logic lab=vss}
C {uwb_ladder_series.sym} 300 0 0 0 {name=xladder_series}
C {lab_pin.sym} 220 -60 0 0 {name=l_ladder_series_a sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 380 -60 0 1 {name=l_ladder_series_y sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -40 0 0 {name=l_ladder_series_b0 sig_type=std_logic lab=rsel[0]}
C {lab_pin.sym} 220 -20 0 0 {name=l_ladder_series_b1 sig_type=std_logic lab=rsel[1]}
C {lab_pin.sym} 220 0 0 0 {name=l_ladder_series_b2 sig_type=std_logic lab=rsel[2]}
C {lab_pin.sym} 220 20 0 0 {name=l_ladder_series_b0b sig_type=std_logic lab=rselb[0]}
C {lab_pin.sym} 220 40 0 0 {name=l_ladder_series_b1b sig_type=std_logic lab=rselb[1]}
C {lab_pin.sym} 220 60 0 0 {name=l_ladder_series_b2b sig_type=std_logic lab=rselb[2]}
C {lab_pin.sym} 300 -100 0 0 {name=l_ladder_series_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l_ladder_series_vss sig_type=std_logic lab=vss}
C {uwb_gate_drive_shunt.sym} 0 300 0 0 {name=xdrive_shunt}
C {lab_pin.sym} -80 290 0 0 {name=l_drive_shunt_in sig_type=std_logic lab=buffered}
C {lab_pin.sym} 80 290 0 1 {name=l_drive_shunt_out sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 0 250 0 0 {name=l_drive_shunt_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l_drive_shunt_vss sig_type=std_logic lab=vss}
C {uwb_ladder_shunt.sym} 300 300 0 0 {name=xladder_shunt}
C {lab_pin.sym} 220 240 0 0 {name=l_ladder_shunt_a sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 380 240 0 1 {name=l_ladder_shunt_y sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 220 260 0 0 {name=l_ladder_shunt_b0 sig_type=std_logic lab=rsel[0]}
C {lab_pin.sym} 220 280 0 0 {name=l_ladder_shunt_b1 sig_type=std_logic lab=rsel[1]}
C {lab_pin.sym} 220 300 0 0 {name=l_ladder_shunt_b2 sig_type=std_logic lab=rsel[2]}
C {lab_pin.sym} 220 320 0 0 {name=l_ladder_shunt_b0b sig_type=std_logic lab=rselb[0]}
C {lab_pin.sym} 220 340 0 0 {name=l_ladder_shunt_b1b sig_type=std_logic lab=rselb[1]}
C {lab_pin.sym} 220 360 0 0 {name=l_ladder_shunt_b2b sig_type=std_logic lab=rselb[2]}
C {lab_pin.sym} 300 200 0 0 {name=l_ladder_shunt_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l_ladder_shunt_vss sig_type=std_logic lab=vss}
C {uwb_rf_switch.sym} 640 150 0 0 {name=xswitch}
C {lab_pin.sym} 560 130 0 0 {name=l_switch_rfin sig_type=std_logic lab=rfin}
C {lab_pin.sym} 720 130 0 1 {name=l_switch_rfout sig_type=std_logic lab=rfout}
C {lab_pin.sym} 560 150 0 0 {name=l_switch_gs sig_type=std_logic lab=gate}
C {lab_pin.sym} 560 170 0 0 {name=l_switch_gsh sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 640 210 0 0 {name=l_switch_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 0 600 0 0 {name=xrsel0}
C {lab_pin.sym} -80 590 0 0 {name=l_rsel0_in sig_type=std_logic lab=rsel[0]}
C {lab_pin.sym} 80 590 0 1 {name=l_rsel0_out sig_type=std_logic lab=rselb[0]}
C {lab_pin.sym} 0 550 0 0 {name=l_rsel0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 650 0 0 {name=l_rsel0_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 240 600 0 0 {name=xrsel1}
C {lab_pin.sym} 160 590 0 0 {name=l_rsel1_in sig_type=std_logic lab=rsel[1]}
C {lab_pin.sym} 320 590 0 1 {name=l_rsel1_out sig_type=std_logic lab=rselb[1]}
C {lab_pin.sym} 240 550 0 0 {name=l_rsel1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 650 0 0 {name=l_rsel1_vss sig_type=std_logic lab=vss}
C {uwb_inverter_plain.sym} 480 600 0 0 {name=xrsel2}
C {lab_pin.sym} 400 590 0 0 {name=l_rsel2_in sig_type=std_logic lab=rsel[2]}
C {lab_pin.sym} 560 590 0 1 {name=l_rsel2_out sig_type=std_logic lab=rselb[2]}
C {lab_pin.sym} 480 550 0 0 {name=l_rsel2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 650 0 0 {name=l_rsel2_vss sig_type=std_logic lab=vss}
