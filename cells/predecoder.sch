v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {opin.sym} -200 120 0 0 {name=p4 lab=P0}
C {opin.sym} -200 160 0 0 {name=p5 lab=P1}
C {opin.sym} -200 200 0 0 {name=p6 lab=P2}
C {opin.sym} -200 240 0 0 {name=p7 lab=P3}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
T {ADDRESS COMPLEMENTS} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a0b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {complement for two NAND3 inputs} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPI1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as MPI0} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MNI0} 760 50 0 0 0.2 0.2 {}
T {OUTPUT 0} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPE0 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=y0}
C {lab_pin.sym} -20 200 0 1 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {sets how soon P falls after EN} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l21 sig_type=std_logic lab=y0}
C {lab_pin.sym} 240 200 0 1 {name=l22 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 280 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {minimum, the address settles while EN is low} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l25 sig_type=std_logic lab=y0}
C {lab_pin.sym} 500 200 0 1 {name=l26 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 540 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {as MPH0} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNE0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l29 sig_type=std_logic lab=y0}
C {lab_pin.sym} 760 200 0 1 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 230 0 0 {name=l31 sig_type=std_logic lab=e0}
C {lab_pin.sym} 800 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {EN at the top of the stack, it arrives last} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNH0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l33 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1020 200 0 1 {name=l34 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 1060 230 0 0 {name=l35 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1060 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {three in series} 1020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNL0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l37 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1280 200 0 1 {name=l38 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 1320 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {three in series} 1280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPO0 l=0.13u w=1.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l41 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1540 200 0 1 {name=l42 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1580 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {drives four NAND2 inputs and up to 45 um of line} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MNO0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l45 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1800 200 0 1 {name=l46 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1840 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {ends the wordline after EN falls} 1800 250 0 0 0.2 0.2 {}
T {OUTPUT 1} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPE1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as MPE0} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l53 sig_type=std_logic lab=y1}
C {lab_pin.sym} 240 400 0 1 {name=l54 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 280 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {as MPH0} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPL1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l57 sig_type=std_logic lab=y1}
C {lab_pin.sym} 500 400 0 1 {name=l58 sig_type=std_logic lab=A0}
C {lab_pin.sym} 540 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {as MPH0} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNE1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=y1}
C {lab_pin.sym} 760 400 0 1 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=e1}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as MNE0} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNH1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1020 400 0 1 {name=l66 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as MNE0} 1020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNL1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1280 400 0 1 {name=l70 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as MNE0} 1280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPO1 l=0.13u w=1.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l73 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1540 400 0 1 {name=l74 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1580 370 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {as MPO0} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MNO1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l77 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1800 400 0 1 {name=l78 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1840 430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {as MNO0} 1800 450 0 0 0.2 0.2 {}
T {OUTPUT 2} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPE2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l81 sig_type=std_logic lab=y2}
C {lab_pin.sym} -20 600 0 1 {name=l82 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {as MPE0} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l85 sig_type=std_logic lab=y2}
C {lab_pin.sym} 240 600 0 1 {name=l86 sig_type=std_logic lab=A1}
C {lab_pin.sym} 280 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {as MPH0} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l89 sig_type=std_logic lab=y2}
C {lab_pin.sym} 500 600 0 1 {name=l90 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 540 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {as MPH0} 500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNE2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l93 sig_type=std_logic lab=y2}
C {lab_pin.sym} 760 600 0 1 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 630 0 0 {name=l95 sig_type=std_logic lab=e2}
C {lab_pin.sym} 800 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as MNE0} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNH2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l97 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1020 600 0 1 {name=l98 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 630 0 0 {name=l99 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1060 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {as MNE0} 1020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNL2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l101 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1280 600 0 1 {name=l102 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 1320 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {as MNE0} 1280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MPO2 l=0.13u w=1.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l105 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1540 600 0 1 {name=l106 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1580 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {as MPO0} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MNO2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l109 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1800 600 0 1 {name=l110 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1840 630 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {as MNO0} 1800 650 0 0 0.2 0.2 {}
T {OUTPUT 3} 0 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPE3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l113 sig_type=std_logic lab=y3}
C {lab_pin.sym} -20 800 0 1 {name=l114 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 770 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {as MPE0} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPH3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l117 sig_type=std_logic lab=y3}
C {lab_pin.sym} 240 800 0 1 {name=l118 sig_type=std_logic lab=A1}
C {lab_pin.sym} 280 770 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {as MPH0} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MPL3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l121 sig_type=std_logic lab=y3}
C {lab_pin.sym} 500 800 0 1 {name=l122 sig_type=std_logic lab=A0}
C {lab_pin.sym} 540 770 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {as MPH0} 500 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNE3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l125 sig_type=std_logic lab=y3}
C {lab_pin.sym} 760 800 0 1 {name=l126 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 830 0 0 {name=l127 sig_type=std_logic lab=e3}
C {lab_pin.sym} 800 800 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {as MNE0} 760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNH3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l129 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1020 800 0 1 {name=l130 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 830 0 0 {name=l131 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1060 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as MNE0} 1020 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNL3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l133 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1280 800 0 1 {name=l134 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1320 830 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {as MNE0} 1280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPO3 l=0.13u w=1.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l137 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1540 800 0 1 {name=l138 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1580 770 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {as MPO0} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MNO3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l141 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1800 800 0 1 {name=l142 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1840 830 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {as MNO0} 1800 850 0 0 0.2 0.2 {}
