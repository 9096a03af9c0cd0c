Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation with the kit's
Liberty, mismatch library and process specification. Each case below was shown against the plan,
and the plan was fixed. The last column names the row, bench or recorded run that covers it, or
says that the part is not built yet, in which case the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power at typical, 200 MHz, alternating data, reaches 0.66 to 0.76 mW with the kit's
       flip-flops as the input register and read bitlines left falling until the strobe.
     - serious
     - Input register of our own (``flop``, no reset, one shared clock driver). RWL ends at DONE.
     - ``power`` row at tt, and the energy by block in the README.
   * - R2
     - About 5,500 PSP devices and 250 whole-macro cycles take 20 to 53 minutes of CI on 8 cores.
     - serious
     - Whole-macro benches kept to 52 cycles a corner (cycle 8, checkerboard 34, power 10).
       Long benches set ``minutes``. A slower circuit is answered by splitting benches.
     - Measured seconds a cycle and CI wall time, in the README.
   * - R3
     - An inverter-chain WWL pulse runs about a fifth shorter at -40 C, so a cell near the write
       limit is not written in the macro while a bench with its own wordline passes.
     - serious
     - WWL ends when the replica write cell (``write_replica``, at the far end of a loaded row)
       has flipped. The ``write`` bench takes its wordline from the control, so a short pulse
       leaves no crossing and voids the run.
     - ``write_time`` row (ss, -40 C and 125 C, 50 samples), and ``make record-write-sf``.
   * - R4
     - A symmetric cell started from a symmetric guess sits at mid-rail, so droop, write and flip
       figures are wrong from the first step.
     - serious
     - Block benches set every storage node with ``.ic``. Whole-macro benches ramp the supply from
       half of VDD and load a seeded random pattern onto cells and control latches. Flips are
       counted as changes of a stored bit during a cycle that does not write its row.
     - ``droop``, ``write_time`` and ``disturb`` rows, and ``make record-start-seeds``.
   * - R5
     - The read access budget at ss was 0.55 ns short, and a replica factor of 2 is more than
       4 sigma of read current needs.
     - serious
     - Cycle table rebuilt with RD at 2.80 ns at ss. The replica factor is set from a mismatch
       run of the read stack and the sense trip.
     - ``access_time`` row at every corner, and ``make record-read-margin``.
   * - R6
     - With a non-inverting latch and an output inverter, both ports return the complement.
     - minor
     - ``rbl_sense`` gives OUTN (odd count of inversions from RBL) to port 0 and OUTP (even) to
       port 1.
     - ``function_typical`` row.
   * - R7
     - With WDEN held high across writes, each driver must overturn its cross-coupled pair, which
       still moves the write bitlines after the read bitlines are released.
     - minor
     - WDEN falls two stages after WWLEN. The pair is equalized while WDEN is low and driven both
       ways while it is high, with no cross-coupled pair left to overturn.
     - ``checkerboard`` and ``disturb`` rows, whose writes alternate data.
   * - R8
     - Pin hold time is measured nowhere, while a controller launches about 0.11 ns after the edge.
     - minor
     - A sweep of each input edge around the clock at ss and ff, outside CI, with setup and hold
       in the datasheet.
     - ``make record-pin-timing`` (worst hold 0.189 ns at ss, setup -0.074 ns at ff), in the
       datasheet and in the flow's output delays.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RBL1 of one column runs 45 um beside RBL0 of the next. Reading an all-0 word, RBL1 falls
       while its neighbour floats high, and 3 to 4 fF of coupling dips the neighbour 0.13 to
       0.18 V. A one-column extraction has no capacitance between columns, and a checkerboard
       never excites the pair.
     - serious
     - ``array`` carries 3 fF of the two lines' wire load as coupling between them, the worst
       case with no shield. The ``cycle`` bench reads all-0 and all-1 words on both ports. The
       column layout will place a supply line on its edge between RBL1 and the next RBL0, and
       will be extracted with its neighbours abutted.
     - ``cycle`` and ``access_time`` rows on the extracted column, and ``make
       record-column-pair`` (1.2 aF left between RBL1 and the next RBL0).
   * - 2
     - Replica margin can vanish once the extracted column replaces the schematic bitline load,
       and no row reads a cell with low read current, so every row passes with the 4 sigma cover
       gone.
     - serious
     - The replica load is to follow the extracted column, and a mismatch row at ss and sf
       (1.08 V) with the extracted column, sense and both replicas must show each bitline
       tripping before its latch closes.
     - Row ``replica_margin`` of our own (ss and sf, 1.08 V, 50 samples).
   * - 3
     - The march-C controller's flow sees only a 5 ns clock, so a compare path that misses the
       real RD arrival (up to 3.5 ns) still reports positive slack.
     - serious
     - The flow's SDC takes RD input delays from the worst access time (maximum) and the
       fastest measured RD change (minimum), and output delays from the macro's measured pin
       setup and hold, all kept in ``flow/macro_timing.tcl``.
     - ``flow_setup``, ``flow_hold`` and ``flow_violations`` rows (``benches/flow.sh``).

Review of the first landing
---------------------------

The first landing was read cell by cell, one cycle at tt was plotted from its internal nodes,
``.ci/run`` was timed on a clean clone, the SNM fit was compared with an independent fit, and a
seeded random sequence of writes and dual reads was run at three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The write bench loaded WWL0 with 3.0 um of gate for the 15 other cells of the row, which
       carry 6.0 um, so its wordline rose faster than the macro's.
     - serious
     - The row load is one device of 30 fingers of 0.20 um, the access gates of the 15 other
       cells, with its channel held low.
     - ``write_time`` row (ss, -40 C and 125 C, 50 samples).
   * - R10
     - With the time step capped at 0.1 ns and reltol 1e-3, the strobe chain was integrated about
       20 % short in two cycles in a row without a write, and a read at tt kept its old word.
     - serious
     - Every whole-macro transient caps its step at 20 ps and solves with KLU. The cycle bench
       ends in two cycles without a write, both timed.
     - ``cycle`` and ``checkerboard`` rows, and ``make record-convergence`` (half the cap and
       reltol 1e-4 at ss and ff).
   * - R11
     - At 0.95 V, ss and -40 C one RD bit of a timed cycle never changed, the readout stopped and
       the stretch row had no figure.
     - serious
     - The readout counts such a bit as read wrong and leaves only the access figure out.
     - ``read_0v95`` row and the readout's pytest case for a read that never arrives.
   * - R12
     - The replica's time ratio to a real bitline is 1.47 to 1.48, against the 1.54 that the sf
       mismatch record asks for 4 sigma, so the rest of the margin rests on the strobe window.
     - serious
     - The replica's bitline load follows the extracted column.
     - Row ``replica_margin`` of our own (ss and sf, 1.08 V, 50 samples).
   * - R13
     - Reading all-0 on RBL0 dips a high RBL1 of the neighbouring column by about 250 mV at tt
       through 3 fF of coupling.
     - minor
     - A supply line on the column's edge separates RBL1 from the next column's RBL0.
     - ``make record-column-pair`` (two abutted columns extracted), and the ``cycle`` row on the
       extracted column.
   * - R14
     - SAEB is one inverter behind SAE and drives 32 gates. With SAE 0.20 ns wide it stopped at
       0.48 V.
     - minor
     - SAE is a NAND of DONE and the seventh chain stage and SAEB a NOR of the first and eighth,
       each with its own 2x driver, so both are seven stages wide and one stage apart.
     - Row ``strobe_rails`` of our own (control bench, ss, ff and sf, 50 samples).
   * - R15
     - Rows with samples ran at tt alone, so hold SNM was judged at one corner.
     - minor
     - The locked ``hold_snm`` and ``hold_snm_0v8`` rows name all five corners, and our own
       duplicate row was removed.
     - ``hold_snm`` and ``hold_snm_0v8`` rows.

Review of the second and third landings
---------------------------------------

The third landing was run from a clean clone, with the control's nets saved in the model bench's
three-cycle read at ss and a seeded random sequence at ss with a 3.5 ns period.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - PCH_B0/1, SAE0/1, SAEB0/1 and WDEN (now PCH_B, SAE, SAEB and WDEN) run about 73 um over
       the columns, but the macro gave
       them no wire load, so the power, cycle, checkerboard and model benches ran them bare.
     - serious
     - 15 fF on each line in the macro (73 um at 0.2 fF/um), and the same loads with the gates of
       the other 15 columns in the control, write and read path benches, from one include. The
       lines are now drawn in the senses and write drivers and carry their extracted wiring.
     - ``power``, ``access_time`` and ``strobe_rails`` rows.
   * - R17
     - At ss and 5 ns WDEN fell 0.50 ns after the next edge (0.46 ns at -40 C), pulled down by
       the next cycle's STP0 with the write row still open.
     - serious
     - One replica for both ports; the write latch set by DONE and reset by the flipped replica;
       the enable moved into the wordline driver; WDEN ended by WWLEN's fall through a gate of
       its own.
     - Rows ``write_end`` (ss and sf) and ``write_end_cold`` (ss, -40 C) of our own, 50 samples:
       the row below 10 % and WDEN low at least 0.25 ns before the next edge.
   * - R18
     - The write replica's target flop takes its next value 0.42 ns after CLK while the previous
       write still held the replica row open and WDEN high.
     - serious
     - WDEN is held low by the flipped replica, so it rises only after the target has changed.
     - Row ``control_order`` of our own (ss, ff and sf, 50 samples).
   * - R19
     - Below 5 ns the previous read's DONE was still high when STP0 cleared the read-finished
       latches, which set again and started the write before its reads. The read latch set
       later each cycle until a cycle read nothing.
     - serious
     - The read-finished latches are gone, and no latch of one cycle is cleared by the next. The
       margin of DONE's fall to the end of the next STP0 and STP is measured, and the shortest
       period is searched with a 34-cycle sequence.
     - ``done_start_ns`` in the ``write_end`` rows. ``make record-period`` is built but its
       search was not finished on this control, and stands in ``signoff/pending``.
   * - R20
     - Pin hold was swept at ss and 125 C and at ff only, while the register's clock path is
       slowest at ss and -40 C, so the hold in the datasheet and the flow could be optimistic.
     - minor
     - The pin-timing sweep runs at ss at both temperatures, sf and ff, and the worst setup and
       hold go into ``flow/macro_timing.tcl``, the flow's rows and the datasheet.
     - ``make record-pin-timing``: hold 0.169 ns at ss and 125 C, 0.157 ns at ss and -40 C and at
       sf, 0.081 ns at ff, so the worst is still hot, and the ``flow_setup`` and ``flow_hold`` rows.
   * - R21
     - The model's replica delay was one measured lump, so its agreement with the transistors
       did not depend on its read current, bitline capacitance or sense trip.
     - minor
     - The replica's delay is its bitline's capacitance times its swing to its own trip over its
       stack's current, each from a block run on the replica's netlist, plus the gate delay from
       that trip to DONE, the one measured lump.
     - ``model_access`` at every corner, and the replica fault caught by ``model_read_time``.
   * - R22
     - The planted replica fault reran the model bench, with its three-cycle whole-macro read,
       at five corners.
     - minor
     - The model's own rows run on ``model_time``, the model bench without its transistor read,
       and the fault fails ``model_read_time`` there.
     - CI's time in the README.
   * - R23
     - On a two-core machine CI took about four hours: the control bench alone ran 200 samples
       of about 74 s on three full decoders at a 10 ps cap, and the whole-macro benches carried
       32 kit flip-flops as RD loads.
     - serious
     - The block benches keep only the selected row's driver of each decoder with the other
       rows' enable devices as load, the RD loads are the kit flip-flop's input stage with its
       clocking, each block bench integrates trapezoidally at the cap where half of it moves no
       figure by 1 %, the whole-macro transients take a 40 ps cap (20 ps at the 0.95 V point),
       and the sequences start 1 ns sooner. No corner, sample, cycle, row or fault was dropped.
     - ``make record-reduced-blocks``, ``make record-reduced-convergence``,
       ``make record-read-loads`` and ``make record-half-cap`` (``doc/records/``), and CI's
       time from the two-core run in the README.
   * - R27
     - With Debian's python3 first on PATH, ``pip install pytest`` stops on the externally
       managed environment before any test runs.
     - minor
     - ``make test`` and ``make rules`` run in a virtual environment under ``build/venv`` that
       make creates and fills with pytest, numpy and klayout. ``.ci/run`` installs only
       python3 and its venv module.
     - ``.ci/run``, and ``make test`` run once with ``/usr/bin`` first on PATH.
   * - R24
     - At tt the control took 0.925 pJ a cycle, of which 0.54 pJ went to its lines across the
       array, each write discharged and restored one write bitline in every column (about 0.5 pJ),
       and the macro took 3.44 pJ a cycle against 3.0.
     - serious
     - Write bitlines equalized while WDEN is low and driven both ways while it is high, one
       precharge and one strobe pair for both ports, one replica stack on half the load, and two
       4x drivers for each register clock phase. The read enable stays in the wordline drivers,
       because in the upper predecoder it delays the read wordline's fall by 77 ps at ff.
     - ``power`` row and the energy table in the README, with ``disturb``, ``cycle``,
       ``same_address``, ``control_order`` and ``replica_margin`` still met.
   * - R25
     - The shortest period was unknown, and its 34-cycle whole-macro search cost hours.
     - minor
     - The search runs on the control bench with the period as a parameter, at ss at both
       temperatures, sf and tt, nominal first and then 50 samples at the candidate, and each
       candidate is run once on the whole macro with the 34-cycle period sequence.
     - ``make record-period`` and the datasheet's period row.
   * - R26
     - The datasheet gave energy, write time, droop, leakage, the earliest RD change, pin timing
       and the waveform plots of a control that no longer exists.
     - minor
     - Those records were run again on the present circuit.
     - The datasheet's run column.
