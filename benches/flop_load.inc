* READ WORD LOAD
* The D input stage of the kit's sg13g2_dfrbpq_1 with its own clocking, sizes and junctions as in
* the kit's netlist: the input NAND with RESET_B high, both clock inverters, and the master's pass
* gate onto its first node and inverter. D sees nothing of the cell beyond this stage, so the
* master's feedback, the slave and the output stage are left out.
.subckt flop_load CLK D VDD VSS
xn0 db D n10 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 n10 VDD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp0 db VDD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp1 db D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* clock inverters
xn2 clkneg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xn3 clkpos clkneg VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06

* master pass gate and first inverter
xn4 db clkneg master VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp4 db clkpos master VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn8 master_b master VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp8 master_b master VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends flop_load
