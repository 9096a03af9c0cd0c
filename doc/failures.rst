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

Strobe complement behind a narrow pulse
   SAEB was taken from the SAE NAND through a unit inverter and a 4x driver, so the complement
   passed the narrow pulse through a slow stage. In a run with too coarse a time step SAE was
   0.20 ns wide at tt and SAEB stopped at 0.48 V. SAE is now a NAND of DONE and the seventh chain
   stage, and SAEB a NOR of the first and the eighth, each with its own 2x driver. Both pulses are
   seven stages wide and neither is made from the other. The control bench (``benches/control.sp``)
   loads each line with the gates of its 16 sense cells and 12 fF of wire, and runs a cycle that
   writes and one that does not. The worst of 50 mismatch samples at each corner is below, with
   the time step capped at 5 ps (half the cap moved the widths by at most 0.6 % and the levels by
   under 1 mV). The row ``strobe_rails`` holds strobe_swing, the lower of the SAE peak and the
   supply minus the SAEB trough, over the supply, between 0.9 and 1.1.

   ======  ==========  ===========  ===========  ============  ==============  ============
   Corner  SAE high V  SAEB low V   SAE width    SAEB width    CLK to strobe   strobe_swing
   ======  ==========  ===========  ===========  ============  ==============  ============
   ss      1.099       -0.014       0.472 ns     0.502 ns      2.867 ns        1.013
   ff      1.336       -0.014       0.191 ns     0.205 ns      1.119 ns        1.011
   sf      1.106       -0.016       0.369 ns     0.370 ns      2.343 ns        1.015
   ======  ==========  ===========  ===========  ============  ==============  ============

Read wordline held through the latch reset
   DONE ended RWLEN through the read latch and two inverters, and the decoder adds four stages
   more, so every read bitline that was falling reached ground. RWLEN is now a NOR of DONE and the
   latch output, which ends it one stage after DONE, and the latch resets from the second chain
   stage. The extra gate on DONE delayed it by 20 ps at ss, so the read-finished latch now sets
   from the third chain stage rather than the first, which unloads the stage that starts SAEB.
   With the drawn column the cycle bench gives 1.758 ns of access at tt and 2.901 ns at ss.

Write ended by the next cycle at ss
   The write waited for both read-finished latches, which set when SAE closed, went through the
   predecoder's enable and the wordline driver, and ended four long-channel stages after the
   replica had flipped. At ss, 1.08 V and 5 ns, WDEN fell 0.5 ns after the next edge, pulled down
   by the next cycle's STP0 with the row still open. The control bench now carries the write
   decoder, a column with its write driver and both senses, the read decoders on the same row
   and the line loads, and measures each margin over four cycles. On it, at ss and 125 C
   (nominal sample), the first rework (one replica, the write latch set from the DONE chain)
   left the row closing 0.02 ns before the next edge and WDEN 0.46 ns after it. The steps that
   closed it, each measured on that bench:

   - the wordline driver's output NMOS doubled to 2 um, and the read enables taken off the read
     latch's first gate: the row closed 0.22 ns sooner;
   - the enable moved from the upper predecoder into the wordline driver, a NAND3, so the
     predecoded lines settle before the enable arrives: 0.05 ns, less than hoped, because the
     enable line now carries 16 gates;
   - WDEN from a gate of its own (``wden_gate``) in place of a NOR, an inverter and a NAND3;
   - the write latch set by DONE itself, because the row's storage nodes cross 0.3 ns after both
     read wordlines have closed, which is the order that keeps a read of the row being written
     right;
   - WDEN ended by WWLEN's fall rather than by the replica wordline's, since the write bitlines
     restore through 0.2 um devices and pass half the supply 0.09 ns or more after the row is
     below 10 % (the ``control_order`` row).

   The margin to the next edge was then 0.53 ns at 125 C and 0.43 ns at -40 C (nominal).

Write end one sample short at ss and -40 C
   Of 50 mismatch samples at ss and -40 C the worst left the row closing 0.247 ns before the next
   edge, against 0.25 ns. The write latch's reset gate, a NAND3 that drives the two WWLEN
   inverters, was the slowest stage after the replica. Two NAND3 in parallel took the nominal
   margin there from 0.40 to 0.52 ns.

Strobe too low at ff once one gate drove both ports
   With one replica, one NAND drove the SAE lines of both ports through two 2x inverters, and
   DONE carried the doubled RWLEN gates and the write latch's set input. At ff its slower edge
   left SAE seven stages but only 0.13 ns wide, and the worst of 50 samples reached 0.898 of the
   supply (``strobe_rails`` asks 0.9), with two bits read wrong in two samples. Each port's SAE
   now has a NAND and a 4x driver of its own, and RWLEN one gate a port again. The nominal SAE at
   ff is 0.18 ns wide and reaches the supply.

Control bench written in its power-up cycle
   The control bench first started with the replica bitline at 0 V, so DONE was high from the
   supply's start, and in some mismatch samples it set the write latch once WE_Q rose, writing
   row 0 before its first read. The bench now starts from a precharged replica, as after a cycle
   without a write. The macro states that a word may be overwritten in the first cycle after
   power-up.

Replica target clocked while its driver was on
   The write replica's target flop takes its next value 0.42 ns after CLK, while at ss the
   previous write still held the replica row open and WDEN high. WDEN is now held low by the
   flipped replica itself, so it can rise only after the target has changed, and falls before
   the next edge. The ``control_order`` row measures both sides of the target's change.

Read-finished latch set by the previous read's DONE
   Below 5 ns DONE of the previous read was still high when STP0 cleared the read-finished
   latches, which then set again and let the write start before its reads. Those latches are
   gone: the write latch is set by DONE, reset by the flipped replica or by WE low, and the
   replica stays flipped until the next edge, so no state of one cycle is cleared by the next.
   The read latch still resets from the DONE chain, and the control bench measures that DONE
   has fallen before the next cycle's start pulses end (``done_start_ns``, 1.0 ns or more at ss).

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

Write bitline rise over its budget
   The plan gives the write driver 0.3 ns at ss to take a write bitline full swing, a budget
   written when the pair was held high between writes. With the pair equalized at mid-rail the
   falling line is below 10 % in 0.25 ns, but the rising line starts from 0.51 V and reaches 90 %
   0.94 ns after WDEN through the 0.3 um pull-up in series with the 0.4 um header
   (``write_swing`` row, 0.973 ns on the extracted driver and column). Three drivers were run:

   - As drawn: 0.973 ns, power 0.597 mW at tt.
   - Pull-ups 1.3 um, header 2.0 um, the local inverter's NMOS 0.3 um and pull-downs 0.6 um:
     0.290 ns on the schematic, power 0.631 mW at tt (schematic power bench).
   - Each pull-up a single 0.8 um PMOS gated by a NAND of WDEN and its data, with no header:
     0.292 ns on the schematic, power 0.621 mW at tt.

   The power row leaves 3 uW, about 0.45 um of gate toggled in every column each cycle, while
   the rise needs about three times the pull-up's present drive, so no driver of these kinds
   meets both. The write itself is set by the falling line (write time 0.22 ns at ss), so the
   drawn driver is kept and the row stands in ``signoff/pending`` with its 0.973 ns.

Power over its limit once the periphery was drawn
   With the drawn senses and write drivers extracted in the macro, the power bench at tt gave
   0.644 mW against 0.597 mW with their schematics. The energy split put 0.159 pJ a cycle of the
   0.235 pJ rise in the senses, where the sense, store, OUTP and OUTN nodes flip on every read of
   alternating data and each carried 0.7 to 2.5 fF of wiring, 0.033 pJ in the drivers and 0.036
   pJ in the control's drivers of the heavier lines. Three drawn versions were run on the power
   bench at tt:

   - As first drawn: 0.644 mW.
   - The driver's WDEN line moved off its VSS line and its signal metal1 at minimum width
     (wiring 6.10 to 5.90 fF), with the precharge PMOS widened for the precharge row: 0.645 mW.
   - The sense redrawn with both device strips in one order on shared gate lines, every OUTP
     gate beside the OUTP drains (wiring 8.51 to 7.22 fF): 0.639 mW.

   Side coupling at minimum spacing costs about 0.2 fF/um in the kit's extraction, against 0.07
   fF/um of fringe to the substrate, so the five lines across each sense, the via stacks and the
   two output pins set a floor near the present wiring. SAE's second driver (below) then gave
   0.643 mW, 3.216 pJ a cycle. The row stands in ``signoff/pending`` with that figure.

Strobe line short of the supply at ff
   The redrawn sense carries 1.31 fF of SAE wiring, so SAE across 32 senses reached only 0.897 of
   the supply at ff in its seven-stage pulse (control bench, nominal sample), under the 0.9 of
   ``strobe_rails``. SAE is now driven by two 4x inverters, which gave 0.969.

Write end short at ss and -40 C with the replica loaded for the drawn sense
   The replica's bitline was first given 1.55 times the drawn sense's 1.3 fF of read bitline
   wiring (25.7 fF) and 1.55 times its wider precharge (1.0 um). DONE then came later, and with
   the extracted write driver in the write replica the write ended 0.227 ns before the next edge
   at ss and -40 C (CI, sample 43), under the 0.25 ns of ``write_end_cold``. A third 4x WDEN
   driver moved WDEN's fall by 1 ps, because WDEN follows WWLEN's fall through its gate. The
   replica went back to its load for the column alone (23.7 fF, 0.775 um), which gave 0.261 ns
   worst of 50 samples there (control bench), and ``replica_margin`` keeps the read's margin.

Port 1 reads lost at ff with the drawn senses
   At ff the whole macro read 40 wrong bits in the cycle bench and 8 in the checkerboard, all on
   port 1 and all bits that had to go from 0 to 1. Port 1 takes RD from OUTP, which also drives
   the latch's feedback, and with the drawn sense's wiring and the flip-flop load OUTP had not
   risen past the feedback's trip when the seven-stage SAE pulse closed (0.147 ns at ff), so
   the latch fell back. Two more stages in the DONE chain ahead of the SAE and SAEB taps widen
   both strobes, and the precharge still starts after they close. The cycle bench at ff then
   read no bit wrong (access 1.279 ns).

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

Whole-macro runs too slow for CI
   The clean-clone CI run took 37 minutes against the 30 that CI aims at, with nothing dropped,
   and 49 minutes once the model, the self-test and the flow were added.
   Three attempts at a cheaper whole-macro transient are recorded.

   - Attempt 1: KLU and the checkerboard in two halves side by side. KLU took 83 % of the default
     solver's time for the same waveforms, and the halves halved the checkerboard's wall time.
     CI took 2213 s.
   - Attempt 2: a 40 ps cap in place of 20 ps. The access time moved 1.1 %, so the cap stayed.
   - Attempt 3: the step set by the truncation error rather than the cap. The cycle bench at ff
     (extracted column) takes 2848 time points for 53 ns at the 20 ps cap, where the cap alone
     asks 2650, so nearly every step sits at the cap. Six runs side by side gave, against
     900 s for the CI setting: trtol 1 with caps of 20, 40 and 100 ps 1393, 1397 and 1359 s
     (3790, 3209 and 2866 points), and reltol 3e-4 with a 50 ps cap 1259 s. None is faster.

   The aim stays unmet and listed in ``signoff/pending``. About a fifth of the whole-macro
   simulation would have to go, and every corner, sample and cycle left is one that a row needs.

Whole-macro runs too slow for a two-core CI
   On two cores CI would have taken about four hours. The block benches' decoders are now cut to
   the selected row's driver with the other rows' enable devices as load, the RD loads to the
   kit flip-flop's input stage, and each block bench integrates trapezoidally, which at a given
   cap matched gear at half that cap in about 40 % fewer iterations. The control bench went from
   69 to 17 s a sample at ss (``doc/records/reduced_benches.rst``). The input stage cut a
   whole-macro run by 10 to 15 % with access and power unchanged, and a 1 ns shorter start saved
   about 5 s a run (``doc/records/reduced_macro.rst``). Trapezoidal saved nothing on the whole
   macro, where the step sits at the cap. A 40 ps cap did, 20 to 35 % of a run, and now holds
   where it did not before (attempt 2 of the case above): half of it moves the cycle bench's
   access time by 0.16 to 0.61 % at the five corners, power by 0.21 % and the model's
   transistor read by under 0.6 %, with no error count changed.

40 ps step cap at the 0.95 V point
   At 0.95 V, ss and -40 C the cycle bench reads 125 bits wrong at a 20 ps cap and 139 at 40 ps,
   because RD settles at the next edge and small shifts in time move the count. That point keeps
   the 20 ps cap, selected in the deck from the supply. Its run at 10 ps has not been made.

Reduced decoder with a floating enable stack
   The first reduced decoder put the enable NMOS of each unselected driver over a floating node.
   EN then rose 26 ps sooner at ss and 125 C and the write end margin moved by 11 %, because hot
   the open stack of a real driver leaks its nodes to ground between cycles, so the enable device
   turns fully on at each EN rise and loads EN with its channel. The stacks are kept.

Read margin not converged at a 10 ps gear cap
   With gear at 10 ps, half the cap moved the read margin at sf by 1.6 % (0.1865 to 0.1896 ns)
   and the ``read_path`` strobe width at ff by 1.2 %, so the ``replica_margin`` figures of the
   earlier runs rested on an unconverged setting. The read margin bench now integrates
   trapezoidally at 10 ps (0.58 % at half the cap) and ``read_path`` at 5 ps (0.27 %).

Access time at ff not converged at reltol 1e-3
   At ff the cycle bench's access time is 1.148 ns at the CI setting (20 ps cap, reltol 1e-3) and
   1.134 ns at a 10 ps cap and reltol 1e-4, 1.2 % apart, while half the cap alone moves it 0.9 %
   and no error count changes. The runs of the case above (ff, extracted column) give 1.136 ns
   with trtol 1 at a 20 ps cap, 1.136 ns at 40 ps and 1.137 ns at 100 ps, and 1.142 ns with
   reltol 3e-4 at a 50 ps cap. Each of those is within 1 % of the tightest run, and each costs 40
   to 55 % more time in every whole-macro bench, which CI can't carry. The datasheet gives the ff
   access time of the tightest run, and the case stays in ``signoff/pending``.

First-cycle write missed at sf after the driver change
   The recorded write bench at sf, 1.08 V and -40 C (``make record-write-sf``, 50 samples) found
   no crossing of the cell in samples 29, 33 and 50. In those samples the control's power-up
   state opens the wordline before the first clock edge, as the bench's start already allowed,
   and the write of the new word gets only the last 0.2 ns of that pulse. The old driver met it
   with the line pulled low from a precharged pair through 1 um devices. The new one starts
   from both lines at ground in this bench and lifts the high line through its 0.3 um pull-up,
   which reached only 0.22 V before the row closed. Every other sample, and the 50 samples of
   the ``write_time`` row at ss at both temperatures, wrote within the control's own pulse. The
   datasheet states that a word may be overwritten in the first cycle after power-up. This one
   is not fixed yet and stands in ``signoff/pending``.

Leakage record read an input edge
   The datasheet record gave 12.9 uW of leakage at tt, where the previous record gave 0.38 uW.
   The sequences had been started 1 ns sooner, which moved the model stimulus's input edge from
   10.5 to 9.5 ns, inside the 7 to 10 ns window that the leakage copy averaged, and the input
   stages' charge at that edge was read as leakage (a 0.5 mA spike at 9.5 ns). The window is now
   6.5 to 9.5 ns, between the input edges.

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
   At tt the macro took 0.625 mW at 200 MHz against 0.6 mW, with the schematic column and the
   20 ps step cap. The drawn column has heavier bitlines than the estimate, and with it the same
   control gave 0.730 mW (3.65 pJ a cycle, the sum of a run with a zero-volt source in each
   block's supply), of which the control took 1.01 pJ against 0.20 pJ in the budget. We made
   three attempts on the control. After each, the cycle bench gave no errors and no same-address
   errors at tt and ss, and the power bench was run at tt.

   - Attempt 1, schematic column: minimum stages in the clock delay line and the DONE chains,
     2x drivers in place of 4x on STP, STP0, SAE, SAEB and PCH_B, SAE and SAEB from gates of
     their own, and RWLEN ended by DONE through one gate. Power went from 0.625 to 0.611 mW, with
     1.621 ns of access at tt and 2.655 ns at ss.
   - Attempt 2, drawn column: in addition a 2x WWLEN driver, one WDEN driver in place of two,
     and minimum inverters for CKB and WE. Power went from 0.730 to 0.712 mW, with 1.775 ns of
     access at tt and 2.929 ns at ss.
   - Attempt 3, drawn column: the read-finished latch set from the third chain stage, to win back
     the 20 ps that the RWLEN gate cost DONE at ss. Power is 0.710 mW, with 1.758 ns of access
     at tt and 2.901 ns at ss.

   The row stays missed at 0.710 mW. The split below is from the power bench at tt with the
   drawn column, cycles 2 to 9, after attempt 3.

   ==========================================================  ==========  ======
   Block                                                       pJ a cycle  Budget
   ==========================================================  ==========  ======
   control, with its line drivers and the write replica        0.93        0.20
   read sense, with the precharge of 32 read bitlines          0.74        0.87
   write drivers and write bitlines                            0.63        0.47
   input register and its clock                                0.49        0.55
   read replicas, with their predecoders and wordline drivers  0.34        in 0.87
   read decoders and wordlines                                 0.24        0.35
   write decoder and wordlines                                 0.14        in 0.35
   array (leakage and cell switching)                          0.04        0.05
   total                                                       3.55        3.00
   ==========================================================  ==========  ======

   Most of what the control still takes is the load that it drives. A split of the control's
   supply in the power bench after attempt 1 (schematic column) gave 0.34 pJ to the write replica,
   WDEN, WWLEN and the write-done latch, 0.18 pJ to the strobe and precharge drivers, 0.11 pJ to
   the read latches with their RWLEN drivers and 0.06 pJ to the clock buffer. A control at its
   0.20 pJ budget would bring the macro to 2.82 pJ (0.564 mW), but that budget leaves those lines
   out. The write path is 0.16 pJ over its budget and the read sense with the replicas 0.21 pJ
   over theirs, mostly from the heavier drawn bitlines, so the row needs work outside the control
   as well.

Supply power over the limit, second round
   The lines across the columns now carry their estimated loads, and with them the reworked
   control (one replica, the write from DONE) gave 0.687 mW at tt (power bench, extracted column,
   `make record-energy`, 3.437 pJ a cycle). The split against the earlier control's 3.549 pJ:
   control 1.011 pJ (from 0.928), input register 0.485, read decoders 0.222, write decoder 0.126,
   array 0.044, write drivers 0.630, read senses 0.731, read replica 0.188 (from 0.342). One
   replica saved 0.15 pJ, and the line loads and the heavier decoder enables added about as much
   to the control. Three attempts, each a copy of that control with one change, power bench at tt:

   - Attempt 1, the register's clock driven by two 4x inverters a line in place of three:
     0.681 mW (-0.9 %). Not kept, because the register's clock to Q sets when the read can start.
   - Attempt 2, the sense's latch and output inverters at minimum size: 0.678 mW (-1.4 %). Kept;
     the cycle bench at ss gave 3.113 ns of access with it.
   - Attempt 3, the wordline driver's enable devices narrowed to 0.30 and 0.45 um: 0.682 mW
     (-0.7 %). Not kept, because the write row then closes later.

   The clean-clone CI run then gave 0.689 mW. What is left is mostly charge that the pattern
   forces: 16 write bitline pairs of about 22 fF swing every cycle (about 0.5 pJ), 16 read
   bitlines of about 18 fF fall most of the supply (about 0.4 pJ), every RD bit toggles (about
   0.3 pJ), the register's two clock lines of about 70 fF (about 0.2 pJ) and the seven lines
   across the columns with the three decoder enables (about 0.6 pJ). At the plan's 0.2 fF/um
   these come to about 2.0 pJ before any logic, so 2.85 pJ (0.57 mW) is out of reach without
   shorter lines or a smaller swing. The row stays open with its best figure.

Supply power over the limit, third round
   The split of the power bench at tt (extracted column, ``make record-energy``) gave 3.451 pJ a
   cycle (0.690 mW): control 1.064 pJ, read senses 0.703, write drivers 0.631, input register
   0.483, read decoders 0.223, read replica 0.176, write decoder 0.126, array 0.045. Most of it
   was charge that the cycle moved without need: every write pulled one write bitline of each
   column to ground and restored it, each port had its own precharge and strobe lines though one
   replica times both, and the replica's bitline carried two stacks. Each change below was made
   alone on that tree and run on the power bench at tt, then the four were put together.

   - Write bitlines equalized while WDEN is low, and driven both ways while it is high, with
     the cross-coupled keepers and the restore devices removed and the pull-downs halved: 0.634
     mW. A changing column now draws half of C*VDD^2 (conditional charge sharing without the
     condition, after Patel, Lee and Pedram, "Minimizing power dissipation during write operation
     to register files", ISLPED 2007). Write time at ss stayed 0.23 ns worst of 50 samples.
   - One PCH_B, SAE and SAEB line for both ports, with a 4x SAEB driver: 0.668 mW. A 2x SAEB
     driver left SAEB at 61 mV at ff (strobe level 0.954 nominal), so it was not kept.
   - One replica stack on half the load, still 1.55 bitlines a stack: 0.681 mW. A footer that
     stopped the replica bitline after its trip saved 5 to 7 fJ and delayed the strobe's close
     by 60 to 75 ps, so it was not kept.
   - The register's two clock phases driven by two 4x inverters each in place of three. On the
     other three together this gave 0.5970 mW against 0.6024. Clock to Q at ss went from 0.454
     to 0.475 ns, the flop bench shows no race at ss and ff, and the highest unselected read
     wordline in the power bench stayed at 43 mV at ff and 34 mV at ss.

   The read enable was also moved into the upper predecoder on one decoder alone. It saved 19 fJ
   a port, but the read wordline then falls 77 ps later at ff, where ``control_order`` has about
   20 ps to spare, so it was not built. The macro now meets the power row at tt. The split of
   the final circuit is in the README.

Write bitlines left floating at ss and -40 C
   With a 0.2 um equalizer the pair took 1.9 to 2.2 ns to settle at ss and -40 C, because both
   halves of the gate sit near threshold at mid-rail. The control bench's order figure timed the
   low line passing 40 % of the supply, and that crossing fell after the end of the run, so the
   run was void. The equalizer is now 0.5 um on each side, which settles in 0.8 ns there, and the
   control bench runs 1.5 ns past its last edge.
