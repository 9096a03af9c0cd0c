.subckt control CLK WE_Q DONE CK CKB RWLEN0 RWLEN1 PCH_B SAE SAEB WWLEN WDEN VPWR VSS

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
* Holds WDEN low while the register outputs move.
xstp0n CK c7 stp0n VPWR VSS nand2

* START PULSE
* Starts both reads once the register outputs and the lower predecoders have settled. Nine
* stages wide, because five left the read latch half set at sf and -40 C.
xstpn c6 c15 stpn VPWR VSS nand2
xstp stpn STP VPWR VSS inv_2

* READ LATCH
* One replica times both ports, which start together. The enables come off the latch's first
* gate, one stage after STP, and DONE ends both read wordlines through one gate. The latch
* resets from the chain to keep DONE lightly loaded.
xrlata d2 rqb rq VPWR VSS nor2
xrlatb STP rq rqb VPWR VSS nor2_2
xren0 rqb DONE RWLEN0 VPWR VSS nor2_2
xren1 rqb DONE RWLEN1 VPWR VSS nor2_2

* DONE CHAIN
* The first stage stays at unit size because it starts SAEB. Stages d6a and d6b widen both
* strobes by two stages, so that port 1's latch, whose OUTP carries RD and the drawn sense's
* wiring, settles before SAE closes at ff. The precharge still follows the strobes' close.
xd1 DONE d1 VPWR VSS inv_1
xd2 d1 d2 VPWR VSS inv_min
xd3 d2 d3 VPWR VSS inv_min
xd4 d3 d4 VPWR VSS inv_min
xd5 d4 d5 VPWR VSS inv_min
xd6 d5 d6 VPWR VSS inv_min
xd6a d6 d6a VPWR VSS inv_min
xd6b d6a d6b VPWR VSS inv_min
xd7 d6b d7 VPWR VSS inv_min
xd8 d7 d8 VPWR VSS inv_min
xd9 d8 d9 VPWR VSS inv_min

* STROBES
* SAE and SAEB are each made by a gate of their own from the chain, one stage apart, so neither
* is a narrowed copy of the other. Each line serves the senses of both ports. The drivers are
* sized so that the nine-stage pulses swing the whole line at ff: a 2x SAEB driver left the line
* 61 mV above ground there, and one 4x SAE driver left the drawn senses' line at 0.90 of the
* supply, so SAE takes two.
xsaen DONE d7 saen VPWR VSS nand2
xsae1 saen SAE VPWR VSS inv_4
xsae2 saen SAE VPWR VSS inv_4
xsaebp d1 d8 saebp VPWR VSS nor2
xsaeb saebp SAEB VPWR VSS inv_4

* PRECHARGE
xidle DONE d9 idle VPWR VSS nand2
xpchn rqb idle pchn VPWR VSS nand2
xpcha pchn pchp VPWR VSS inv_1
xpch pchp PCH_B VPWR VSS inv_2

* WRITE START
* DONE starts the write. Both read wordlines close while the write wordline rises, and the row's
* storage nodes cross after both have closed, so a read of the row being written is frozen
* before the row flips.
xwsetn DONE WE_Q flipn wsetn VPWR VSS nand3

* WRITE LATCH
* Set from DONE, reset once the replica has flipped or when no write is enabled, so the latch ends
* by its own timing in every cycle. The replica stays flipped until the next edge, so DONE can't
* set the latch twice.
xwla wsetn wqb wq VPWR VSS nand2
xwlba flipn WE_Q wq wqb VPWR VSS nand3
xwlbb flipn WE_Q wq wqb VPWR VSS nand3
xwwlena wqb WWLEN VPWR VSS inv_4
xwwlenb wqb WWLEN VPWR VSS inv_4

* WRITE REPLICA
* Written with the opposite of its stored value in every write, at the far end of a loaded row.
* Its target changes at the clock edge, while WDEN is still held low by the flipped replica.
xtgt qn_rep CK CKB tgt VPWR VSS flop
xtgtb tgt tgtb VPWR VSS inv_1
xrwwl VPWR VPWR WWLEN rwwl VPWR VSS wordline_driver
xrwdrv tgt WDEN rwbl rwblb VPWR VSS write_driver
xrwcell rwwl rwbl rwblb qn_rep qbn_rep VPWR VSS write_replica
xflip1 tgtb qn_rep flip1 VPWR VSS nor2
xflip0 tgt qbn_rep flip0 VPWR VSS nor2
xflipn flip1 flip0 flipn VPWR VSS nor2_2

* WRITE DRIVER ENABLE
* WDEN falls once the replica has flipped and WWLEN has fallen. The write bitlines equalize
* through a small transmission gate, so the line pulled low passes 40 % of the supply only after
* the row is below 10 %. WDEN rises again only after the replica's target has changed in the
* next cycle.
xwden WE_Q stp0n flipn WWLEN wdenn VPWR VSS wden_gate
xwdena wdenn WDEN VPWR VSS inv_4
xwdenb wdenn WDEN VPWR VSS inv_4
.ends control
