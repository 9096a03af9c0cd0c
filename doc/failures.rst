Design failures
===============

Each failure met while the design was built, with its cause and the fix. Runs named here are
schematic runs unless they say otherwise.

Control
-------

Early start pulse too narrow to clear a latch
   The first control took STP0 from a NOR of the first clock stage and a tap two stages down the
   delay line. At tt the pulse was 60 ps wide and peaked at 1.04 V, so the read-finished latch
   fell only to 0.38 V and came back, and WWLEN opened at the start of the cycle. STP0 is now a
   NAND of CK and the fifth tap with a 4x driver, five stages wide.

Start pulse on the falling clock edge
   STP was taken from an odd tap of the delay line, which is the inverted clock, so the reads
   started half a cycle late. Both taps of a pulse now have the parity that they need (STP from
   taps 6 and 11, STP0 from CK and tap 5).

Write phase too late at ss
   With long-channel delay stages and two-stage buffers, WWL rose 3.77 ns after CLK at ss
   (1.08 V, 125 C), leaving 0.7 ns for the write and the return of the bitlines. The delay line
   now uses unit inverters, RWLEN is driven from the latch's own complement through one 4x
   inverter, the read-finished latch is set five stages after DONE (when SAE closes), and WWLEN
   is a NAND3 with a 4x inverter. WDEN now falls 3.76 ns after CLK at ss.

Sense strobe too short in a cycle without a write
   With SAE five unit stages wide, the strobe NAND could not pull its 4x driver fully low in a
   cycle that wrote nothing, and at tt the read of cycle 32 of the checkerboard bench left RD
   as it was (32 errors). SAE is now seven stages wide, and the precharge and the read-finished
   latch follow at nine.

Read latch half set at sf and -40 C
   The five-stage STP pulse left the read latch at 0.49 V and 0.64 V at sf, 1.08 V, -40 C, and
   it fell back, so no read started and the write bench gave no wordline. STP is now nine stages
   wide, and RWLEN is taken from the latch's true side through two stages, which keeps the 4x
   driver off the latch node.

WDEN fell before the wordline
   At tt WDEN fell 0.16 ns before the write wordline, so the bitlines began to return high with
   the row still open. WDEN now follows WDONE through four long-channel stages, and two drivers in
   parallel carry its 55 fF.

Register clock shorted by the case of a name
   The register's internal clock nets ck and ckb were the port CK under another case, and SPICE
   names ignore case. The second inverter drove the input. They are now called clock and clock_b.

Flop could not be written
   The first flop held its nodes with long-channel keepers. The reverse short-channel effect of
   the kit's lv NMOS made the keeper stronger than the minimum pass gate, and the node stuck near
   0.5 V. The flop now uses clocked feedback, at 0.95 fF of clock load a bit.

Flop too slow
   Clock to Q was 0.77 ns at ss with one 4x inverter on each clock line. Three 4x inverters a
   line, a 4x pre-stage on CK and a larger output stage give 0.45 ns.

Wordline fall too slow
   Gates skewed towards the rising wordline left EN falling to wordline falling at 0.56 to 0.82 ns
   at ss. A larger EN PMOS in the NAND3 and PB PMOS in the NAND2 give 0.47 ns.

Decoder and write path over their energy budgets
   The first sizes took 0.386 pJ a cycle for the three decoders and 0.55 pJ for the write path.
   Minimum address-side PMOS and smaller predecoder outputs give 0.353 pJ, still 1 % over. A
   0.2 um restore PMOS and two-finger data NMOS give 0.454 pJ for the write drivers and bitlines.

Sense trip of 0.65 VDD out of reach
   A static inverter's PMOS is near its threshold at the trip, so a wider one barely raises it,
   and a longer device lowers it through the reverse short-channel effect. The sense inverter
   trips near 0.60 VDD with a 1.5 um PMOS over two 0.15 um NMOS in series.

Replica first loaded too lightly
   With a first guess of 20 fF the replica bitline carried only 1.18 real bitlines a stack. It now
   carries 33.5 fF of wire with a 9.6 um off device for 48 access drains, 1.55 bitlines a stack.

Droop read as a missing unit prefix
   The first droop figure was the fall below VDD, 1.1 mV, because the off precharge PMOS leaks
   about as much as the fifteen cells. The figure is now the highest level after the precharge
   is released minus the lowest, which includes the coupled kick of PCH_B and RWL (30.9 mV).

Layout
------

Supply halves joined only through the substrate
   The bitcell is point symmetric, so its two pull-down sources reach two VSS tracks, and the
   first column joined those only through the substrate. Layout versus schematic refused the
   devices whose source was tied that way. A Metal3 strap across each tie row now joins every
   VSS track in metal.

Bitlines heavier than estimated
   The extracted column carries 14.3 fF on each read bitline and 18.5 fF on each write bitline,
   against the 9 fF estimated, and 1.46 fF of read and 2.17 fF of write wordline a column,
   against 0.75 fF. The replica's bitline and row loads and the write replica's loads now follow
   those figures, so the read and write timing still track the array.

Simulation
----------

Operating point of the whole macro
   A DC operating point of the whole macro failed gmin stepping and took over ten minutes before
   source stepping converged. Whole-macro benches start with ``uic`` from the seeded cell and
   latch states and a supply ramp from half of VDD.

Cells lost their supply
   In the first whole-macro runs every cell sat at q = 0.3 V with qb at 0. A net called VDD,
   passed down through a long subcircuit line beside the parameter ``vdd`` that every signoff
   deck carries, was connected to nothing. SPICE levels now call the supply net VPWR, and the
   benches name their supply node ``supply``.

Strobe chain integrated short in cycles without a write
   With ``tran 0.1n`` the time step was capped at 0.1 ns, and at reltol 1e-3 the seven-stage
   strobe chain was integrated about 20 % short where nothing else switched. SAE shrank to
   0.20 ns, SAEB stopped at 0.48 V and a read at tt kept its old word. Every whole-macro
   transient now caps its step at 20 ps and solves with KLU, and the cycle bench ends in two
   timed cycles without a write. At ss, half the cap moved the access time by 0.5 % and reltol
   1e-4 by 0.2 %, with no error count changed (schematic, ``benches/records/convergence.sh``).

Read at 0.95 V, ss and -40 C left bits unchanged
   At 0.95 V, ss and -40 C one RD bit of a timed cycle never changed and the readout stopped. We
   ran the cycle bench there again on the schematic with the old settings (0.1 ns cap, reltol
   1e-3, the default solver) and saved both strobe pairs. The failing cycle is the read of row 4
   on both ports while row 4 is written. Port 1 returned the new word and port 0 a mixture
   whose bits moved 4.6 to 4.7 ns after CLK. Both strobe pairs reached their rails, 0.77 to
   0.81 ns wide, but overshot the 0.95 V supply by up to 0.10 V, which a converged run does not
   do. With the 20 ps cap and KLU the same deck read every word right, with RD settling 4.37 to
   4.46 ns after CLK, so we take the cause to be the unconverged step of the case above and made
   no circuit change. The readout now counts a bit that never changes as read wrong and leaves
   out only the access figure.

Readout stopped on a repeated column
   ngspice's ``wrdata ... all`` writes the time column twice, and the readout took the second copy
   as more samples. It now keeps the first column of each name.

Power bench measured nothing
   The stimulus saves only the probed nodes, so the supply current was not kept. The power deck
   now saves ``i(vsupply)`` and ``v(supply)``.

Droop figure missed a bitline that never rose
   The planted fault that ties a read access gate to VDD left the droop row met (1.6 mV),
   because the figure was the fall from the highest level after release and that bitline never
   rose. The figure is now taken from the supply or the highest level, whichever is higher
   (30.9 mV on the design, 1320 mV with the fault).

Write bench started from an inconsistent state
   Under mismatch at ss and -40 C the write bench's operating point failed for most samples, and
   a few samples opened the wordline before the clock. The bench now starts with uic before any
   read has finished, and times the wordline rise that precedes the crossing.

Power
-----

Supply power over the limit
   At tt the macro takes 0.621 mW at 200 MHz against 0.6 mW (first whole-macro power run, before
   the control's pulses were widened). A run with a zero-volt source in each block's supply gave
   the control 0.92 pJ of the 3.11 pJ a cycle, against 0.20 pJ in the budget. Not mended yet.
