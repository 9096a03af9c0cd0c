jinrow-regfile datasheet
========================

jinrow-regfile is a 256-bit register file for IHP SG13G2: 16 words of 16 bits with one write
port and two read ports. Every bit is a 10T cell in sg13_lv MOS. A 6T core is written through a
differential pair of write bitlines, and each read port is a two-transistor stack, gated by a
storage node, on its own single-ended read bitline. No read current flows through a storage node,
so reads never disturb a cell. Two reads and one write complete in every 5 ns cycle from 1.08 V
to 1.32 V and from -40 C to 125 C.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - a rising edge starts a cycle
   * - WE
     - input
     - write enable, sampled at the rising edge of CLK
   * - WA[3:0], WD[15:0]
     - input
     - write address and word, sampled at the rising edge of CLK
   * - RA0[3:0], RA1[3:0]
     - input
     - read addresses of ports 0 and 1, sampled at the rising edge of CLK
   * - RD0[15:0], RD1[15:0]
     - output
     - read words, updated once a cycle at the sense strobe and held until the next strobe
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

Operation
---------

All inputs are registered at the rising edge of CLK by an input register inside the macro. The
two reads are evaluated first. Both read ports raise their wordlines together, and one replica
bitline, which discharges about 1.55 times slower than a real one, ends both wordlines and
strobes the sense latches of both ports. RD0 and RD1 change once, at that strobe, and hold until
the strobe of the next cycle, so they can be sampled by a flip-flop at the next rising edge of
CLK.

The write starts as the replica ends the read wordlines. The read wordlines have closed before
the cells of the written row flip, so a read of that row keeps the word stored before the write.
The write wordline ends when a replica cell at the far end of a loaded row has flipped, so the
pulse follows the cell over every corner. Once the wordline is closed, each pair of write
bitlines is shorted to about half the supply, and the next write drives it to both rails from
there. Every event of a cycle ends by its own timing before the next rising edge of CLK.

Read of the address being written
---------------------------------

A read of the address that is written in the same cycle returns the word stored before the
write. The new word is read from the next cycle on. The ``cycle`` bench reads the address being
written on both ports and counts every bit that differs from the old word in
``same_address_errors``.

Power-up
--------

The macro has no reset pin. Every self-timed latch of the control is cleared within the first
cycle, whatever state it powers up in. The contents of the array are undefined after power-up,
and a word may be overwritten during the first cycle.

Timing diagram
--------------

::

            edge                                              next edge
   CLK    __/""""""""""""""""""""""""\________________________/""""
   inputs  =====X==stable=X=========================================
   RWL         ____/""""""""\_____________________  (read ports)
   SAE                      _/""\__
   RD0/RD1 =====old word=======X========== new word ================X
                               |<- access, 1.2 to 3.1 ns
   WWL                         ____/"""\____  (only if WE, from DONE)
                                           |<- write in the cells

The value that an edge samples must be on each input from 0.074 ns after the edge until
0.189 ns after it, the worse of ss and ff (pin setup and hold below). A register on the same
clock that launches the inputs therefore needs a clock-to-output of at least 0.19 ns.
RD is valid from the access time until the next cycle's first RD change, so a flip-flop on the
same clock samples it at the next rising edge.

.. image:: cycle_tt.png

.. image:: cycle_ss.png

The two plots show the last cycle of the model bench's transistor read, which reads row 9 on
both ports (RD goes from all ones to all zeros) and writes 0x5555 into row 12, on the extracted
column at tt and at ss (``make record-waveforms``). They were made on the earlier control, in
which the write started after both strobes had closed.

Figures at each corner
----------------------

Corners are those of the specification: tt (1.20 V, 25 C), ss (1.08 V, 125 C), ff (1.32 V,
-40 C), sf (1.08 V, -40 C) and fs (1.32 V, 125 C). Each figure names the run that made it and
its view. "CI" is the final clean-clone run of ``.ci/run`` (its rows, in the README's results
table). "Record" is ``make record-datasheet``, which runs the signoff benches at nominal
samples and copies of the model bench's three-cycle transistor read. Whole-macro figures are on
the extracted column with every other block as its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Run and view
   * - read access (ns)
     - 1.870
     - 3.094
     - 1.213
     - 2.490
     - 1.617
     - CI, cycle bench, extracted column
   * - read access, model (ns)
     - 1.798
     - 2.982
     - 1.168
     - 2.405
     - 1.551
     - CI, model_time bench, real-number model
   * - earliest RD change (ns)
     - 1.693
     - 2.782
     - 1.109
     - 2.260
     - 1.470
     - record, three-cycle read, extracted column, earlier control
   * - shortest working period shown (ns)
     - 5.0
     - 5.0
     - 5.0
     - 5.0
     - 5.0
     - CI, cycle bench; the 34-cycle search was not finished on this control
   * - pin setup (ns)
     -
     - -0.150
     - -0.074
     -
     -
     - ``make record-pin-timing``, control and input register schematics, earlier control
   * - pin hold (ns)
     -
     - 0.189
     - 0.091
     -
     -
     - ``make record-pin-timing``, control and input register schematics, earlier control
   * - energy a cycle, 200 MHz, alternating data (pJ)
     - 3.55
     - 2.83
     - 4.43
     - 2.84
     - 4.42
     - record, power bench, extracted column, earlier control (3.44 pJ at tt on the present
       control, ``make record-energy``)
   * - leakage, clock stopped (uW)
     - 0.38
     - 0.62
     - 0.35
     - 0.25
     - 2.77
     - record, idle copy of the three-cycle read, extracted column, earlier control
   * - hold SNM at 1.08 V, mean minus 3 sigma of 50 samples (mV)
     - 419.3
     - 411.9
     - 408.3
     - 427.2
     - 369.2
     - CI, snm bench, bitcell schematic
   * - write time, nominal (ns)
     - 0.109
     - 0.176
     - 0.069
     - 0.155
     - 0.087
     - record, write bench, extracted column, earlier control
   * - read bitline droop over 10 ns at 1.32 V and 125 C (mV)
     - 12.0
     - 12.6
     - 18.2
     - 12.3
     - 11.7
     - record, droop bench, extracted column, earlier control

The write time row of the specification is the worst of 50 mismatch samples at ss and 1.08 V:
0.235 ns at -40 C (CI). The earlier control's three-cycle record gave shorter periods than
5 ns, but a sequence with cycles without a write and rewrites of a row read wrong there, so
those figures were withdrawn. The write of the present control ends 0.38 ns or more before the
next edge at ss, and the shortest period will be given once ``make record-period`` has run. Setup and hold are the same for all 29 inputs to within 1 ps. A negative setup means
that data may still change after the CLK edge, because the register's clock lags CLK by 0.37 ns
at ss and 0.17 ns at ff. The ff access time at the CI setting moves 1.2 % at reltol 1e-4, where
it is 1.134 ns (``doc/failures.rst``).

.. image:: access.png

Area
----

The bitcell is 4.34 um by 2.02 um (8.77 um2). A drawn column of 16 cells with a tie row at each
end is 4.55 um by 34.32 um, 9.76 um2 a bit, so the array of 16 columns is 72.8 um by 34.3 um
(2499 um2). The periphery is not drawn, so the macro's area is not known yet.

.. image:: column_layout.png

Hold butterfly
--------------

.. image:: butterfly.png

The butterfly of the nominal bitcell at tt and 1.08 V (``make record-butterfly``, schematic)
with the largest square in each lobe. Its hold SNM is 450 mV.

Real-number model
-----------------

``model/regfile.sv`` models the read path from parameters with physical names. The model bench
simulates the blocks at each corner for them, runs the model in Icarus and compares its access
time with a three-cycle transistor read of the whole macro. The model's error was 2.35 to 2.76 %
over the five corners (CI, model bench), against the 10 % that the specification allows. Half the time-step cap moved the model's access time at
ss by 0.2 % and the transistors' by 0.5 % (``make record-model-convergence``). The model also
carries the march-C self-test and a seeded sequence of 1024 writes and dual reads, a quarter of
them reading the row being written, with no wrong bit at any corner.
