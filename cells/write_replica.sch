v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WWL}
C {iopin.sym} -200 40 0 0 {name=p2 lab=WBL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=WBLB}
C {opin.sym} -200 120 0 0 {name=p4 lab=QN}
C {opin.sym} -200 160 0 0 {name=p5 lab=QBN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {REPLICA CELL} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {as the bitcell} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as the bitcell} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as the bitcell} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as the bitcell} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MAL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as the bitcell} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MAR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as the bitcell} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MR0D l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {read driver gate load, as the bitcell} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MR1D l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {read driver gate load, as the bitcell} 1800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MR0A l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {read access held off} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MR1A l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 30 0 0 {name=l39 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {read access held off} 2320 50 0 0 0.2 0.2 {}
T {FLIP SENSE} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l41 sig_type=std_logic lab=QN}
C {lab_pin.sym} -20 200 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {minimum, a light extra load on q} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l45 sig_type=std_logic lab=QN}
C {lab_pin.sym} 240 200 0 1 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l49 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 500 200 0 1 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 170 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {mirror of MPQ} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l53 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 760 200 0 1 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {mirror of MNQ} 760 250 0 0 0.2 0.2 {}
T {ROW AND COLUMN LOAD} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MROW l=0.13u w=6.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 1 {name=l58 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {gates of the 31 other write access devices on a row} -20 450 0 0 0.2 0.2 {}
C {capa.sym} 260 400 0 0 {name=CROW m=1 value=35f}
C {lab_pin.sym} 260 370 0 0 {name=l61 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 260 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {write wordline wire, 16 extracted columns of 2.17 fF} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MBL l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l63 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 500 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {drains of the 15 other cells on a write bitline} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MBLB l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l67 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 760 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {as MBL} 760 450 0 0 0.2 0.2 {}
C {capa.sym} 1040 400 0 0 {name=CBL m=1 value=18.5f}
C {lab_pin.sym} 1040 370 0 0 {name=l71 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 1040 430 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {extracted write bitline} 1020 450 0 0 0.2 0.2 {}
C {capa.sym} 1300 400 0 0 {name=CBLB m=1 value=18.5f}
C {lab_pin.sym} 1300 370 0 0 {name=l73 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1300 430 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {extracted write bitline} 1280 450 0 0 0.2 0.2 {}
