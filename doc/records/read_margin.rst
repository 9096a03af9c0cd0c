Read margin and replica factor
==============================

A read raises RWL, and a cell whose gate node is high discharges its read bitline through
its two-transistor stack (access and driver, both 0.20/0.13 um). The ``rbl_sense`` cell
senses the bitline with a high-skewed inverter and passes the result through a latch that
is transparent while SAE is high. The ``replica`` cell times the read. It holds one
always-on stack on a bitline loaded like 1.55 real bitlines, and its own copy of the skewed
inverter drives DONE.

.. list-table:: Cell ports
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - rbl_sense
     - RBL
     - read bitline, precharged while PCH_B is low
   * - rbl_sense
     - PCH_B
     - precharge, active low
   * - rbl_sense
     - SAE, SAEB
     - latch transparent while SAE is high, holding while it is low
   * - rbl_sense
     - OUTN
     - complement of the latched RBL level, used by port 0
   * - rbl_sense
     - OUTP
     - latched RBL level, used by port 1
   * - replica
     - RWL
     - from a wordline driver, loaded as one row of 16 cells and 12 fF
   * - replica
     - PCH_B
     - precharge of the replica bitline, shared with the sense cells
   * - replica
     - DONE
     - rises when the replica bitline falls through the inverter's trip

The skewed inverter has a 1.5 um PMOS over two minimum NMOS in series. Its trip sits at
0.59 to 0.60 VDD at every corner rather than the 0.65 VDD first planned. The PMOS is near
its threshold at the trip, so a wider device raises the trip only slowly while it adds gate
load to the bitline. The same property keeps the trip's mismatch small, because the wide
PMOS sets it and the small NMOS barely moves it.

Mismatch run
------------

One cell's stack discharges a real bitline (15 more cells holding the stack off, the sense
cell and 9 fF of wire), and a second sense cell is swept in DC for its trip. Each of 100
samples draws new mismatch for the seeds 1 to 100. We record the stack current when the
bitline passes 0.8 VDD, the time from RWL at 50 % to the bitline at 0.6 VDD, the time from
RWL to the sense inverter's output at 50 %, and the trip.

The decks are ``read_margin_ss.sp`` and ``read_margin_sf.sp``. Each runs in a folder that
holds the PDK's ``.spiceinit``, with ``PDK=ihp-sg13g2`` set, after ``make netlists``::

   ngspice -b ../../benches/records/read_margin_ss.sp

.. list-table:: Mismatch results, schematic, 100 samples each (read_margin_ss.sp,
   read_margin_sf.sp)
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 125 C
     - sf, 1.08 V, -40 C
   * - stack current, mean
     - 22.9 uA
     - 27.7 uA
   * - stack current, sigma
     - 5.86 %
     - 6.78 %
   * - bitline time to 0.6 VDD, mean and sigma
     - 0.318 ns, 5.43 %
     - 0.271 ns, 6.07 %
   * - RWL to sense inverter output, mean and sigma
     - 0.477 ns, 4.66 %
     - 0.400 ns, 5.37 %
   * - sense trip, mean
     - 0.646 V
     - 0.647 V
   * - sense trip, sigma
     - 8.7 mV
     - 8.4 mV
   * - trip sigma over the swing to the trip
     - 2.01 %
     - 1.94 %
   * - factor, 1 stack
     - 1.54
     - 1.66
   * - factor, 2 stacks
     - 1.45
     - 1.54
   * - factor, 4 stacks
     - 1.40
     - 1.48

Each run took about 400 s on one thread, with the two corners run side by side.

Replica factor
--------------

The time a bitline takes to reach the trip goes as the swing to the trip over the stack
current. A cell's current deficit and its sense trip offset lengthen the real read, and the
replica's own draws shorten or lengthen DONE. These draws are independent, and k replica
stacks average their currents, so the combined relative spread is

.. math::

   \sigma_c = \sqrt{(1 + 1/k)\,\sigma_I^2 + 2\,(\sigma_{trip} / (V_{DD} - V_{trip}))^2}

and the factor that covers a 4 sigma combination is F = 1 / (1 - 4 sigma_c). The current
term is taken as a share of the current, so a slow cell is covered at its true 1/I cost.

sf sets the factor: 1.54 with two stacks and 1.66 with one. The replica first carried
two stacks at F = 1.55. It now carries one stack at the same F, which by this estimate
covers 3.6 sigma rather than 4, because the second stack and its load cost about 44 fJ a
cycle at tt, a quarter of the replica's energy. F = 1.66 would restore 4 sigma for about
0.06 ns more at ss. The estimate covers the strobe's opening, while the replica_margin row
measures to its closing, seven stages later. There the worst of 50 mismatch samples at sf
is 0.155 ns with one stack, against 0.156 ns with two, with a sigma of 0.013 ns.

The replica bitline carries one off device of 4.8 um standing for 24 access drains,
a precharge device of 1.55 times the sense's, and 23.7 fF. The capacitor is 1.55 bitline
wires and 0.55 more sense inverter gates, so that the replica bitline falls 1.55 times
slower than a real one. Halving the two-stack load in this way moved the replica bitline's
crossing of 0.6 V and DONE by less than 5 ps at tt, ss and sf.

Read path
---------

``read_path_CORNER.sp`` reads two rows of one column on both ports over two 5 ns cycles.
Each port's DONE ends its wordlines through an inverter, a NAND2 and a driver, SAE pulses
at fixed times that follow DONE at ss, and the outputs drive the D pin of a kit flip-flop
and 5 fF. All figures are from the schematic with estimated wire loads. Each run took
about 9 s.

.. list-table:: Read path, schematic (read_path_tt.sp, read_path_ss.sp)
   :header-rows: 1

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - RWL 50 % to sense inverter output 50 %
     - 0.262 ns
     - 0.463 ns
   * - replica RWL 50 % to DONE 50 %
     - 0.440 ns
     - 0.777 ns
   * - DONE to RWL falling, through the bench's gating
     - 0.178 ns
     - 0.289 ns
   * - SAE 50 % to OUTN 50 % at the flip-flop load
     - 0.151 ns
     - 0.235 ns
   * - PCH_B 50 % to the bitline at 95 % VDD
     - 0.304 ns
     - 0.459 ns
   * - PCH_B 50 % to DONE falling
     - 0.286 ns
     - 0.456 ns
   * - lowest bitline level
     - 21 mV
     - 18 mV
   * - energy from VDD of a read that discharges, one bitline
     - 40.6 fJ
     - 32.7 fJ
   * - energy from VDD of a read that keeps the bitline high
     - 4.8 fJ
     - 3.8 fJ
   * - energy from VDD of one replica for one read
     - 69.1 fJ
     - 55.6 fJ

A bitline's energy covers its precharge, the sense, the latch and the output into its
load. With alternating data half the bitlines discharge, so 32 bitlines and two replicas
take about 0.75 pJ a cycle at tt. Note that the bitlines fall almost to ground, not by the
0.75 V first planned, because RWL stays high for the DONE to RWL delay after the replica
trips. A longer path from DONE to the wordline in the control deepens nothing further, but
a shorter one would save energy.

.. list-table:: Replica tracking, schematic (read_path_CORNER.sp)
   :header-rows: 1

   * - Corner
     - load per replica stack, in bitlines
     - replica over real time to 0.6 VDD
   * - tt
     - 1.553
     - 1.470
   * - ss
     - 1.562
     - 1.481
   * - sf
     - 1.564
     - 1.484
   * - ff
     - 1.541
     - 1.463
   * - fs
     - 1.532
     - 1.466

The load is the ratio of fall times between 0.85 and 0.7 VDD, where both bitlines see the
same stack current. The ratio of times to the trip is lower because the wordline's rise is
common to both paths, and the factor applies to the current-driven part alone.

Droop
-----

The ``droop`` bench holds two columns in the droop pattern, one for each port, and lets
the bitlines float for 10 ns after the precharge is released. The selected wordline rises
after the release, as in a read. The figure is the fall from the bitline's highest level in
that window to its lowest, so the upward kick of about 30 mV that PCH_B and RWL couple into
the bitline counts against the bench. Both ports give the same figure, because the two read
stacks are alike.

.. list-table:: Droop at 1.32 V and 125 C, schematic (signoff sim, bench droop)
   :header-rows: 1

   * - Corner
     - droop_mv, each port
     - lowest level below VDD
   * - ff
     - 30.9
     - 1.1 mV
   * - fs
     - 19.7
     - none, 11 mV above
   * - tt
     - 15.3
     - none, 16 mV above
   * - ss
     - 12.1
     - none, 20 mV above

The off precharge device leaks from VDD as much as the 15 cells leak to ground, so the
bitline settles near VDD instead of drooping. With the limit at 100 mV, the read devices
need not be narrower than 0.20 um.
