* LINE LOADS
* The bench's own slice (two senses and a write driver) is extracted with its share of each line.
* PCH_B, SAE and SAEB serve the senses of both ports, so they also carry the 30 other senses: the
* latch's pass and feedback devices on SAE and SAEB, the precharge PMOS on PCH_B, and each
* sense's extracted wiring on that line (every capacitance touching the net in its extraction,
* 0.466 fF on PCH_B, 1.312 fF on SAE, 0.924 fF on SAEB). WDEN carries the tail NMOS, enable
* inverter and equalizer PMOS of the 15 other write drivers, with 1.600 fF of wiring each.
vlines supply_lines 0 {vdd}
cpch_b pch_b 0 14.0f
csae sae 0 39.4f
csaeb saeb 0 27.7f
cwden wden 0 24.0f
xsaen 0 sae 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=30
xsaep supply_lines sae supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=30
xsaebn 0 saeb 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=30
xsaebp supply_lines saeb supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=30
xpch supply_lines pch_b supply_lines supply_lines sg13_lv_pmos w=19.5u l=0.13u ng=30
xwdenn 0 wden 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=15
xwdenin 0 wden 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xwdenip supply_lines wden supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=15
xwdenp supply_lines wden supply_lines supply_lines sg13_lv_pmos w=7.5u l=0.13u ng=15
