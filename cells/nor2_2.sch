v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {opin.sym} -200 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
T {NOR2} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {two in series, pull-up as a 2x inverter} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {two in series, pull-up as a 2x inverter} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNA l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2x unit, drives RWLEN} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNB l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2x unit, drives RWLEN} 760 50 0 0 0.2 0.2 {}
