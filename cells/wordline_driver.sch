v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {opin.sym} -200 120 0 0 {name=p4 lab=WL}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {NAND3} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=wlb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, the predecoded lines move only while EN is low} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=wlb}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPE l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=wlb}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sets the wordline fall after EN falls} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNE l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=wlb}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=mid_e}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {enable on top, it arrives last} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNB l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=mid_e}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNA l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {three in series, widened for the wordline rise} 1040 50 0 0 0.2 0.2 {}
T {DRIVER} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=WL}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=wlb}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {far-end rise within 0.15 ns at ss into 32 write gates} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MND l=0.13u w=2.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=WL}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=wlb}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {ends the row within 0.2 ns at ss, and holds unselected lines} 240 250 0 0 0.2 0.2 {}
