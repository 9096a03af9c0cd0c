v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
T {INVERTER} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2x the NMOS for equal edges} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum width, delay stages load only their like} 240 50 0 0 0.2 0.2 {}
