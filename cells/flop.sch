v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CK}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CKB}
C {opin.sym} -200 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {MASTER} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=di}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {isolates D from the pass gate and delays it past the clock skew} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=di}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=di}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {open while CK is low, minimum for the clock load} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=di}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {as MNT1} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPM l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {drives the slave pass gate} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNM l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=m}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 1280 50 0 0 0.2 0.2 {}
T {MASTER FEEDBACK} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=mf1}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {clocked feedback, so no write fights a keeper} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {feedback on while CK is high} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as MPC1} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=mb}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 760 250 0 0 0.2 0.2 {}
T {SLAVE} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 400 0 1 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {open while CK is high} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l45 sig_type=std_logic lab=s}
C {lab_pin.sym} 240 400 0 1 {name=l46 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 370 0 0 {name=l47 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {as MNT2} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPS l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l49 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 400 0 1 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {drives the output stage} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 400 0 1 {name=l54 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum} 760 450 0 0 0.2 0.2 {}
T {SLAVE FEEDBACK} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 sig_type=std_logic lab=sf2}
C {lab_pin.sym} -20 600 0 1 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {as MPF1} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 240 600 0 1 {name=l62 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 570 0 0 {name=l63 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 280 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {feedback on while CK is low} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} 500 600 0 1 {name=l66 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 630 0 0 {name=l67 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 540 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as MPC2} 500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l69 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 760 600 0 1 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 760 650 0 0 0.2 0.2 {}
T {OUTPUT} 0 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPQ l=0.13u w=1.60u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 800 0 1 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 770 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives up to 20 fF} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MNQ l=0.13u w=0.80u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 800 0 1 {name=l78 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {as MPQ} 240 850 0 0 0.2 0.2 {}
