Reduced whole-macro transients
==============================

The cycle, checkerboard, power and model benches simulate the whole macro on transistors, with
the drawn column extracted, from ``benches/macro.inc``. Each RD bit is loaded as a flip-flop
would load it. These runs are the largest part of CI, so we made them cheaper where a figure
showed no change, and kept every corner, cycle and figure.

Read word loads
---------------

RD used to drive the D pin of a whole kit flip-flop (``sg13g2_dfrbpq_1``) on each bit, which
made 1,024 of the macro's 5,608 devices. D sees only the cell's input NAND, its clock inverters
and the master's pass gate with the inverter behind it, so each load is now that input stage
alone (``flop_load``, 12 devices) on the same load supply and clock. The record swaps the
include of the input stage in the bench's own deck for a copy of the whole kit cell, so the
two runs differ in nothing else.

.. list-table:: Read word loads at tt, 1.2 V, 25 C, extracted column, 20 ps step cap
   :header-rows: 1

   * - Figure
     - Whole kit cell
     - Input stage
     - Difference
   * - cycle bench, access time
     - 1.8702 ns
     - 1.8702 ns
     - 0.00 %
   * - cycle bench, errors and same-address errors
     - 0 and 0
     - 0 and 0
     - none
   * - power bench, supply power
     - 0.68872 mW
     - 0.68877 mW
     - +0.01 %
   * - cycle bench CPU, two copies run side by side
     - 400 s
     - 338 s
     - -15.5 %
   * - power bench CPU, bench and copy
     - 384 s
     - 353 s
     - -8.1 %

The access time and the power move by far less than the 1 % allowed, and no error count
changes. The kit cell's runs and the input stage's took the same 2,738 time points. Two more
runs of the loads, an earlier one of the same record and one of ``make record-read-loads``, gave
the same figures, with 392 s against 351 s (-10.5 %) and 399 s against 361 s (-9.5 %) for the
two copies of the cycle bench. The input stage saves 10 to 15 % of a run.

Start of the sequences
----------------------

Every sequence used to start its first clock edge 3 ns into the run, 2 ns after the supply ramp.
In a 5 ns run of the cycle bench with every node saved, all but the floating nodes inside stacks
had settled within 1 % of the supply by 1.7 ns, so the first edge now comes at 2 ns. The first
cycle's inputs are applied at the end of the ramp (1 ns), since half a cycle before the first
edge would come before the run starts. No cycle is dropped. The cycle bench at tt then takes
2,738 time points in place of 2,791, and its figures were unchanged (access 1.87 ns and no
errors, power 0.68877 mW against 0.68874 mW).

A run spends about 13 s of CPU on reading and setting up the deck, measured with a 0.02 ns
transient. The first 3 ns took another 15 s, at about the cost of a nanosecond of cycles, so
the shorter start saves about 5 s a run.

Saved nodes
-----------

Saving only CLK and RD, rather than the 256 storage nodes as well, made no measurable
difference in a 13 ns run of the cycle bench at tt (88.1 s against 87.2 s with every storage
node saved, 696 time points in both). The stimulus still saves the storage nodes for every
bench.

Method and step cap
-------------------

The whole-macro benches integrate with gear and a 20 ps step cap, at which the step is set by
the cap. We first measured the CPU time of each method and cap on the first 13 ns of the cycle
bench at tt, from copies of its deck with the input stage loads and the earlier 3 ns start.

.. list-table:: First 13 ns of the cycle bench at tt
   :header-rows: 1

   * - Method and cap
     - CPU
     - Time points
     - Rejected
     - Newton iterations
   * - gear, 20 ps (present)
     - 87.2 s
     - 696
     - 3
     - 2390
   * - gear, 40 ps
     - 67.9 s
     - 399
     - 41
     - 1839
   * - trapezoidal, 20 ps
     - 86.6 s
     - 696
     - 1
     - 2371
   * - trapezoidal, 40 ps
     - 71.5 s
     - 374
     - 12
     - 1654

Trapezoidal integration at 20 ps took the same time as gear at 20 ps, so it saves nothing, and
at 40 ps it was slower than gear at 40 ps. Gear at 40 ps was the only candidate. It counts only
where its figures at half its cap, the present 20 ps, move by under 1 % and no error count
changes, at every corner where it would be used.

.. list-table:: Gear at 20 ps and at 40 ps, extracted column
   :header-rows: 1

   * - Bench and point
     - Figure
     - 20 ps
     - 40 ps
     - Difference
   * - cycle, tt
     - access time
     - 1.8702 ns
     - 1.8747 ns
     - +0.24 %
   * - cycle, tt
     - errors and same-address errors
     - 0 and 0
     - 0 and 0
     - none
   * - cycle, tt
     - CPU and time points
     - 342 s, 2,738
     - 272 s, 1,577
     - -20.6 %
   * - power, tt
     - supply power
     - 0.68877 mW
     - 0.69019 mW
     - +0.21 %
   * - power, tt
     - CPU and time points
     - 353 s, 2,738
     - 284 s, 1,581
     - -19.6 %
   * - cycle, ss, 0.95 V, -40 C
     - errors and same-address errors
     - 125 and 30
     - 139 and 30
     - 14 more errors
   * - cycle, ss, 0.95 V, -40 C
     - CPU and time points
     - 358 s, 2,737
     - 241 s, 1,427
     - -32.8 %

At the 0.95 V point of the cycle bench the read settles about 5 ns after CLK, and 40 ps reads
14 bits more wrong than 20 ps. That point keeps 20 ps, which its deck selects from the supply,
and every other whole-macro run takes 40 ps. Its own run at 10 ps has not been made.

Half of the 40 ps cap
---------------------

Gear at 40 ps was then checked against 20 ps at every corner where it is used. Each pair below
came from two copies of the project that differ only in the cap of the decks, with the input
stage loads and the 2 ns start.

.. list-table:: Gear at 40 ps and at half of it, extracted column, nominal sample
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - cycle
     - access time, 20 / 40 ps (ns)
     - 1.870 / 1.875
     - 3.094 / 3.113
     - 1.214 / 1.212
     - 2.490 / 2.500
     - 1.617 / 1.621
   * - cycle
     - errors and same-address errors
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
   * - checkerboard
     - errors and flips
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
     - 0 at both caps
   * - model, transistor read
     - access time, 20 / 40 ps (ns)
     - 1.848 / 1.856
     - 3.056 / 3.074
     - 1.200 / 1.199
     - 2.463 / 2.476
     - 1.595 / 1.599
   * - model
     - access error, 20 / 40 ps (%)
     - 3.03 / 3.45
     - 2.52 / 3.09
     - 3.08 / 3.00
     - 2.56 / 3.07
     - 3.13 / 3.38

Every access time moves by under 0.61 % and no count changes. Power at tt moved by 0.21 % (the
table above). The model's access error is a difference of two times and moves by up to 0.57
points, well inside the 10 % that its row allows. The checkerboard pairs ran as the two halves of
the time; the bench now runs its 34 cycles as one deck with the same cap. Across the five
corners the checkerboard took 6,595 s of CPU at 20 ps and 5,183 s at 40 ps, with up to eight
runs sharing the machine.

Runs
----

``make record-read-loads`` runs the loads and fails unless access, errors and power agree
within 1 %. ``make record-half-cap`` runs each whole-macro bench at each point of its rows as
signed off and in a copy of the project with every cap halved, and prints both sets of figures.
The 20 and 40 ps study above came from the earlier form of the loads record, which also ran the
step pairs before the decks moved to 40 ps. The half-cap pairs of the table were made by hand in
two clones of the project with the caps edited, before ``make record-half-cap`` existed, and
that target was run for the model bench at tt, where it gave the figures of the table. CPU
times are user and system seconds from ``/usr/bin/time``, and those of a signoff run include a
few seconds of signoff's own. They move by up to a tenth with the load that other runs put on
the machine, so the loads were also timed as two copies run side by side. The one-minute load
average of the 8-core machine was 2.2 to 3.9 when each part of the loads record began.

The 13 ns runs, the start measurements and the saved-node comparison were copies of the cycle
bench's deck at tt, made by hand with one edit each and run with ``ngspice -b`` in their own
folders.
