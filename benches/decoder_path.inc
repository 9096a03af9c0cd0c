* ROW DECODER ON ITS TIMED PATH
* The benches fix every address, so the predecoders switch nothing and are left out, and only EN
* moves. The selected driver keeps both predecoded inputs at the supply, where its predecoders
* hold them. In each of the other 15 drivers one input is low and holds WLB at the supply, so
* MPE only loads EN, and MNE loads it over the NMOS stack that the inputs leave open. The stack
* must stay: when hot it leaks its nodes low between cycles, so MNE turns fully on at each EN
* rise, and when cold it does not. Rows alike are one device with m, which keeps the currents and
* junctions of separate devices.
.subckt decoder_path EN WL VDD VSS
xselected VDD VDD EN WL VDD VSS wordline_driver
cen EN VSS 9f
xidle_p VDD EN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=15

* same upper line, 3 rows
xupper_e VDD EN upper_e VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=3
xupper_b upper_e VDD upper_mid VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=3
xupper_a upper_mid VSS VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=3

* same lower line, 3 rows, the lowest device on
xlower_e VDD EN lower_e VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=3
xlower_b lower_e VSS VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=3

* neither line, 9 rows
xother_e VDD EN other_e VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=9
xother_b other_e VSS other_mid VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=9
xother_a other_mid VSS VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=9
.ends decoder_path

* UNSELECTED ROWS
* Held at VSS, as their drivers hold them
.subckt rows_low WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
vrow1 WL1 VSS 0
vrow2 WL2 VSS 0
vrow3 WL3 VSS 0
vrow4 WL4 VSS 0
vrow5 WL5 VSS 0
vrow6 WL6 VSS 0
vrow7 WL7 VSS 0
vrow8 WL8 VSS 0
vrow9 WL9 VSS 0
vrow10 WL10 VSS 0
vrow11 WL11 VSS 0
vrow12 WL12 VSS 0
vrow13 WL13 VSS 0
vrow14 WL14 VSS 0
vrow15 WL15 VSS 0
.ends rows_low
