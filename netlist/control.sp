.subckt control CLK WE_Q DONE0 DONE1 CK CKB RWLEN0 RWLEN1 PCH_B0 PCH_B1 SAE0 SAEB0 SAE1 SAEB1
+ WWLEN WDEN VPWR VSS

* CLOCK BUFFER
xclk1 CLK clkn VPWR VSS inv_1
xclk2 clkn CK VPWR VSS inv_4
xclk3 CK CKB VPWR VSS inv_min

* CLOCK DELAY LINE
* Minimum stages, each loaded by the next, so the line keeps the delay of unit stages for about
* 60 % of their switched charge.
xc1 CK c1 VPWR VSS inv_min
xc2 c1 c2 VPWR VSS inv_min
xc3 c2 c3 VPWR VSS inv_min
xc4 c3 c4 VPWR VSS inv_min
xc5 c4 c5 VPWR VSS inv_min
xc6 c5 c6 VPWR VSS inv_min
xc7 c6 c7 VPWR VSS inv_min
xc8 c7 c8 VPWR VSS inv_min
xc9 c8 c9 VPWR VSS inv_min
xc10 c9 c10 VPWR VSS inv_min
xc11 c10 c11 VPWR VSS inv_min
xc12 c11 c12 VPWR VSS inv_min
xc13 c12 c13 VPWR VSS inv_min
xc14 c13 c14 VPWR VSS inv_min
xc15 c14 c15 VPWR VSS inv_min

* EARLY START PULSE
* Clears the read-finished latches, and holds WDEN low, before any register output moves, so
* neither WWLEN nor the write drivers act on the new address and word early.
xstp0n CK c7 stp0n VPWR VSS nand2
xstp0 stp0n STP0 VPWR VSS inv_2

* START PULSE
* Starts the reads and clears the write latch once the register outputs and the lower
* predecoders have settled. It may overlap STP0, since no latch takes one as set and the other
* as reset. Nine stages wide, because five left the read latch half set at sf and -40 C.
xstpn c6 c15 stpn VPWR VSS nand2
xstp stpn STP VPWR VSS inv_2

* READ PORT 0
* DONE0 ends RWLEN0 through one gate, two stages before the latch has reset, so the read
* bitlines stop falling sooner. The latch resets from the chain to keep DONE0 lightly loaded.
xrlat0a d0_2 rqb0 rq0 VPWR VSS nor2
xrlat0b STP rq0 rqb0 VPWR VSS nor2
xren0a rq0 ren0n VPWR VSS inv_2
xren0b ren0n DONE0 RWLEN0 VPWR VSS nor2_2

* DONE CHAIN, PORT 0
* The first stage stays at unit size because it starts SAEB0.
xd0_1 DONE0 d0_1 VPWR VSS inv_1
xd0_2 d0_1 d0_2 VPWR VSS inv_min
xd0_3 d0_2 d0_3 VPWR VSS inv_min
xd0_4 d0_3 d0_4 VPWR VSS inv_min
xd0_5 d0_4 d0_5 VPWR VSS inv_min
xd0_6 d0_5 d0_6 VPWR VSS inv_min
xd0_7 d0_6 d0_7 VPWR VSS inv_min
xd0_8 d0_7 d0_8 VPWR VSS inv_min
xd0_9 d0_8 d0_9 VPWR VSS inv_min

* STROBES, PORT 0
* SAE0 and SAEB0 are each made by a gate of their own from the chain, one stage apart, so
* neither is a narrowed copy of the other.
xsae0n DONE0 d0_7 sae0n VPWR VSS nand2
xsae0 sae0n SAE0 VPWR VSS inv_2
xsaeb0p d0_1 d0_8 saeb0p VPWR VSS nor2
xsaeb0 saeb0p SAEB0 VPWR VSS inv_2

* PRECHARGE AND READ FINISHED, PORT 0
xidle0 DONE0 d0_9 idle0 VPWR VSS nand2
xpch0n rqb0 idle0 pch0n VPWR VSS nand2
xpch0a pch0n pch0p VPWR VSS inv_1
xpch0 pch0p PCH_B0 VPWR VSS inv_2
xfin0s d0_3 d0_7 fset0 VPWR VSS nor2
xfin0a STP0 finb0 fin0 VPWR VSS nor2
xfin0b fset0 fin0 finb0 VPWR VSS nor2

* READ PORT 1
* DONE1 ends RWLEN1 through one gate, two stages before the latch has reset, so the read
* bitlines stop falling sooner. The latch resets from the chain to keep DONE1 lightly loaded.
xrlat1a d1_2 rqb1 rq1 VPWR VSS nor2
xrlat1b STP rq1 rqb1 VPWR VSS nor2
xren1a rq1 ren1n VPWR VSS inv_2
xren1b ren1n DONE1 RWLEN1 VPWR VSS nor2_2

* DONE CHAIN, PORT 1
* The first stage stays at unit size because it starts SAEB1.
xd1_1 DONE1 d1_1 VPWR VSS inv_1
xd1_2 d1_1 d1_2 VPWR VSS inv_min
xd1_3 d1_2 d1_3 VPWR VSS inv_min
xd1_4 d1_3 d1_4 VPWR VSS inv_min
xd1_5 d1_4 d1_5 VPWR VSS inv_min
xd1_6 d1_5 d1_6 VPWR VSS inv_min
xd1_7 d1_6 d1_7 VPWR VSS inv_min
xd1_8 d1_7 d1_8 VPWR VSS inv_min
xd1_9 d1_8 d1_9 VPWR VSS inv_min

* STROBES, PORT 1
* SAE1 and SAEB1 are each made by a gate of their own from the chain, one stage apart, so
* neither is a narrowed copy of the other.
xsae1n DONE1 d1_7 sae1n VPWR VSS nand2
xsae1 sae1n SAE1 VPWR VSS inv_2
xsaeb1p d1_1 d1_8 saeb1p VPWR VSS nor2
xsaeb1 saeb1p SAEB1 VPWR VSS inv_2

* PRECHARGE AND READ FINISHED, PORT 1
xidle1 DONE1 d1_9 idle1 VPWR VSS nand2
xpch1n rqb1 idle1 pch1n VPWR VSS nand2
xpch1a pch1n pch1p VPWR VSS inv_1
xpch1 pch1p PCH_B1 VPWR VSS inv_2
xfin1s d1_3 d1_7 fset1 VPWR VSS nor2
xfin1a STP0 finb1 fin1 VPWR VSS nor2
xfin1b fset1 fin1 finb1 VPWR VSS nor2

* WRITE WORDLINE ENABLE
* WWLEN waits for both read latches to close, so a read of the row being written returns the old word.
xweb WE_Q web VPWR VSS inv_min
xwgate web wdone wgate VPWR VSS nor2
xwwlenn fin0 fin1 wgate wwlenb VPWR VSS nand3
xwwlen wwlenb WWLEN VPWR VSS inv_2

* WRITE REPLICA
* Written with the opposite of its stored value in every write, at the far end of a loaded row.
xtgt qn_rep CK CKB tgt VPWR VSS flop
xtgtb tgt tgtb VPWR VSS inv_1
xrwpre VPWR VPWR WWLEN nc_p0 nc_p1 nc_p2 rwp VPWR VSS predecoder
xrwwl VPWR rwp rwwl VPWR VSS wordline_driver
xrwdrv tgt WDEN rwbl rwblb VPWR VSS write_driver
xrwcell rwwl rwbl rwblb qn_rep qbn_rep VPWR VSS write_replica
xflip1 tgtb qn_rep flip1 VPWR VSS nor2
xflip0 tgt qbn_rep flip0 VPWR VSS nor2
xflipn flip1 flip0 flipn VPWR VSS nor2

* WRITE DONE LATCH
xwset flipn wwlenb wset VPWR VSS nor2
xwdonea STP wdoneb wdone VPWR VSS nor2
xwdoneb wset wdone wdoneb VPWR VSS nor2

* WRITE DRIVER ENABLE
* WDEN falls four slow stages after WDONE, so the wordline, which falls about 0.5 ns after WWLEN
* at ss, closes before the bitlines return high.
xwdd1 wdoneb wdd1 VPWR VSS inv_delay
xwdd2 wdd1 wdd2 VPWR VSS inv_delay
xwdd3 wdd2 wdd3 VPWR VSS inv_delay
xwdd4 wdd3 wdd4 VPWR VSS inv_delay
xwden WE_Q stp0n wdd4 wdenn VPWR VSS nand3
xwdena wdenn WDEN VPWR VSS inv_4
.ends control
