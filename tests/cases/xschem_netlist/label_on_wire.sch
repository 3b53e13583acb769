v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p_a lab=a}
C {opin.sym} -300 -80 0 0 {name=p_c lab=c}
C {iopin.sym} -300 -60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p_vss lab=vss}
C {uwb_delay_cell.sym} 0 0 0 0 {name=xfirst}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=a}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=vss}
N 80 -20 160 -20 {lab=b}
C {lab_pin.sym} 120 -20 0 0 {name=l13 lab=e}
C {uwb_delay_cell.sym} 240 0 0 0 {name=xsecond}
C {lab_pin.sym} 160 -20 0 0 {name=l6 lab=b}
C {lab_pin.sym} 160 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 160 20 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 240 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 240 60 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 320 -20 0 1 {name=l11 lab=c}
