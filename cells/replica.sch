v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=RWL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PCH_B}
C {opin.sym} -200 80 0 0 {name=p3 lab=DONE}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
T {ROW LOAD} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MROW l=0.13u w=3.0u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {access gates of the other 15 cells in a row, one finger each} -20 50 0 0 0.2 0.2 {}
C {capa.sym} 260 0 0 0 {name=CROW m=1 value=23f}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {read wordline wire, 16 extracted columns of 1.46 fF} 240 50 0 0 0.2 0.2 {}
T {READ STACK} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=rbl}
C {lab_pin.sym} -20 200 0 1 {name=l8 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {access as in the bitcell} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MD1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l11 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 240 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {driver as in the bitcell, gate tied high} 240 250 0 0 0.2 0.2 {}
T {BITLINE LOAD} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDRAIN l=0.13u w=4.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=rbl}
C {lab_pin.sym} -20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {off device standing for 24 access drains} -20 450 0 0 0.2 0.2 {}
C {capa.sym} 260 400 0 0 {name=CWIRE m=1 value=23.7f}
C {lab_pin.sym} 260 370 0 0 {name=l27 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 260 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1.55 extracted read bitlines of 14.3 fF and 0.55 more sense inverter gates, so that the stack sees 1.55 bitlines} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPRE l=0.13u w=0.775u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l29 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 500 400 0 1 {name=l30 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 540 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {1.55 precharge devices, so the replica restores as fast as a bitline} 500 450 0 0 0.2 0.2 {}
T {SKEWED INVERTER} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {same skewed inverter as rbl_sense} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l37 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 240 600 0 1 {name=l38 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 280 630 0 0 {name=l39 sig_type=std_logic lab=sense_stack}
C {lab_pin.sym} 280 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {same skewed inverter as rbl_sense} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l41 sig_type=std_logic lab=sense_stack}
C {lab_pin.sym} 500 600 0 1 {name=l42 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 540 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {same skewed inverter as rbl_sense} 500 650 0 0 0.2 0.2 {}
