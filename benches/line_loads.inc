* LINE LOADS
* Each line runs about 73 um over the sixteen columns at 0.2 fF/um. The gates of the 15 other
* columns: the latch's pass and feedback devices on SAE and SAEB, the precharge PMOS on PCH_B,
* and the tail NMOS, enable inverter and equalizer PMOS of each write driver on WDEN.
vlines supply_lines 0 {vdd}
cpch_b0 pch_b0 0 15f
csae0 sae0 0 15f
csaeb0 saeb0 0 15f
cpch_b1 pch_b1 0 15f
csae1 sae1 0 15f
csaeb1 saeb1 0 15f
cwden wden 0 15f
xsae0n 0 sae0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xsae0p supply_lines sae0 supply_lines supply_lines sg13_lv_pmos w=2.25u l=0.13u ng=15
xsaeb0n 0 saeb0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xsaeb0p supply_lines saeb0 supply_lines supply_lines sg13_lv_pmos w=2.25u l=0.13u ng=15
xpch0 supply_lines pch_b0 supply_lines supply_lines sg13_lv_pmos w=7.5u l=0.13u ng=15
xsae1n 0 sae1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xsae1p supply_lines sae1 supply_lines supply_lines sg13_lv_pmos w=2.25u l=0.13u ng=15
xsaeb1n 0 saeb1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xsaeb1p supply_lines saeb1 supply_lines supply_lines sg13_lv_pmos w=2.25u l=0.13u ng=15
xpch1 supply_lines pch_b1 supply_lines supply_lines sg13_lv_pmos w=7.5u l=0.13u ng=15
xwdenn 0 wden 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=15
xwdenin 0 wden 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xwdenip supply_lines wden supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=15
xwdenp supply_lines wden supply_lines supply_lines sg13_lv_pmos w=7.5u l=0.13u ng=15
