v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One symbol from each library the project's xschemrc names} -400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=0.5u l=2u model=rppd body=0 spiceprefix=X b=0 m=1}
C {uwb_inverter.sym} 0 0 0 0 {name=xinverter}
C {uwb_timing.sym} 300 0 0 0 {name=xtiming}
C {uwb_gate.sym} 700 0 0 0 {name=xgate}
C {vsource.sym} -400 0 0 0 {name=vvdd value=1.2 savecurrent=false}
