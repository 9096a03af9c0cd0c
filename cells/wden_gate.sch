v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WE}
C {ipin.sym} -200 40 0 0 {name=p2 lab=STPN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=FLIPN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {opin.sym} -200 160 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {Y low while WE, STPN and either FLIPN or EN are high} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPW l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=WE}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {holds Y high with no write} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=STPN}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {as MPW} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPF l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=pull}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=FLIPN}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sets the WDEN fall, two in series} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPR l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=pull}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=FLIPN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {open until the replica flips} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum against 2 um, so Y trips early on the fall of EN} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNS l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=STPN}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MNW l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=WE}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
