v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WWL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=RWL0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=RWL1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=WBL}
C {iopin.sym} -200 160 0 0 {name=p5 lab=WBLB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=RBL0}
C {iopin.sym} -200 240 0 0 {name=p7 lab=RBL1}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
T {6T CORE} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum pull-up, loses to the access device in a write} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pull-down, 2x width sets the hold trip near VDD/2} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {mirror of MPL} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {mirror of MNL} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MAL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {write access, 1.3x the pull-up width} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MAR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {mirror of MAL} 1280 50 0 0 0.2 0.2 {}
T {READ STACKS} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR0A l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=RBL0}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=RWL0}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=r0}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {port 0 access, narrow for low bitline leakage} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MR0D l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=r0}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {port 0 driver, gated by q, no current into q} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MR1A l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=RBL1}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=RWL1}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=r1}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {port 1 access, as port 0} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MR1D l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=r1}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {port 1 driver, gated by qb so both nodes carry one gate} 760 250 0 0 0.2 0.2 {}
