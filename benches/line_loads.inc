* LINE LOADS
* Each line runs about 73 um over the sixteen columns at 0.2 fF/um. PCH_B, SAE and SAEB serve the
* senses of both ports, so they carry the gates of the 30 senses beside the bench's two: the
* latch's pass and feedback devices on SAE and SAEB, and the precharge PMOS on PCH_B. WDEN carries
* the tail NMOS, enable inverter and equalizer PMOS of the 15 other write drivers.
vlines supply_lines 0 {vdd}
cpch_b pch_b 0 15f
csae sae 0 15f
csaeb saeb 0 15f
cwden wden 0 15f
xsaen 0 sae 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=30
xsaep supply_lines sae supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=30
xsaebn 0 saeb 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=30
xsaebp supply_lines saeb supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=30
xpch supply_lines pch_b supply_lines supply_lines sg13_lv_pmos w=15.0u l=0.13u ng=30
xwdenn 0 wden 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=15
xwdenin 0 wden 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
xwdenip supply_lines wden supply_lines supply_lines sg13_lv_pmos w=4.5u l=0.13u ng=15
xwdenp supply_lines wden supply_lines supply_lines sg13_lv_pmos w=7.5u l=0.13u ng=15
