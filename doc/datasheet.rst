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
and a word may be overwritten during the first cycle. The write of the first cycle itself may not land: in 3 of 50
mismatch samples at sf and -40 C the wordline opened before the first edge and closed before
the new word had been driven onto the write bitlines (``make record-write-sf``).

Timing diagram
--------------

::

            edge                                              next edge
   CLK    __/""""""""""""""""""""""""\________________________/""""
   inputs  =====X==stable=X=========================================
   RWL         ____/""""""""\_____________________  (read ports)
   SAE                      _/""\__
   RD0/RD1 =====old word=======X========== new word ================X
                               |<- access, 1.3 to 3.2 ns
   WWL                         ____/"""\____  (only if WE, from DONE)
                                           |<- write in the cells

The value that an edge samples must be on each input from 0.074 ns after the edge until
0.169 ns after it, the worst of ss at 125 C and -40 C, sf and ff (pin setup and hold below). A
register on the same clock that launches the inputs therefore needs a clock-to-output of at
least 0.17 ns. The OpenROAD flow of the self-test controller takes these two figures.
RD is valid from the access time until the next cycle's first RD change, so a flip-flop on the
same clock samples it at the next rising edge.

.. image:: cycle_tt.png

.. image:: cycle_ss.png

The two plots show the last cycle of the model bench's transistor read, which reads row 9 on
both ports (RD goes from all ones to all zeros) and writes 0x5555 into row 12, on the extracted
column at tt and at ss (``make record-waveforms``).

Figures at each corner
----------------------

Corners are those of the specification: tt (1.20 V, 25 C), ss (1.08 V, 125 C), ff (1.32 V,
-40 C), sf (1.08 V, -40 C) and fs (1.32 V, 125 C). Each figure names the run that made it and
its view. "CI" is the final clean-clone run of ``.ci/run`` (its rows, in the README's results
table). "Record" is ``make record-datasheet``, which runs the signoff benches at nominal
samples and copies of the model bench's three-cycle transistor read. CI figures are on the
extracted column, read senses and write drivers, with every other block as its schematic. The
records ran before the senses and write drivers were drawn, on the extracted column with every
other block as its schematic, and have not been repeated on the drawn periphery.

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
     - 1.933
     - 3.212
     - 1.253
     - 2.569
     - 1.684
     - CI, cycle bench, extracted column, senses and write drivers
   * - read access, model (ns)
     - 1.795
     - 2.985
     - 1.169
     - 2.394
     - 1.558
     - CI, model bench, real-number model
   * - earliest RD change (ns)
     - 1.755
     - 2.892
     - 1.139
     - 2.330
     - 1.528
     - record, three-cycle read, extracted column
   * - shortest working period (ns)
     - 3.25
     - 5.0
     -
     - 4.0
     -
     - ``make record-period``, control bench with 50 samples and the 34-cycle sequence on the
       whole macro, extracted column; ss also at -40 C; ff and fs not searched
   * - pin setup (ns)
     -
     - -0.146
     - -0.074
     - -0.121
     -
     - ``make record-pin-timing``, control and input register schematics; ss at -40 C -0.139
   * - pin hold (ns)
     -
     - 0.169
     - 0.081
     - 0.157
     -
     - ``make record-pin-timing``, control and input register schematics; ss at -40 C 0.157
   * - energy a cycle, 200 MHz, alternating data (pJ)
     - 2.98
     - 2.36
     - 3.72
     - 2.39
     - 3.75
     - record, power bench, extracted column
   * - leakage, clock stopped (uW)
     - 0.21
     - 0.41
     - 0.22
     - 0.14
     - 2.09
     - record, idle copy of the three-cycle read, extracted column
   * - hold SNM at 1.08 V, mean minus 3 sigma of 50 samples (mV)
     - 419.3
     - 411.9
     - 408.3
     - 427.2
     - 369.2
     - CI, snm bench, bitcell schematic
   * - write time, nominal (ns)
     - 0.117
     - 0.188
     - 0.074
     - 0.169
     - 0.093
     - record, write bench, extracted column
   * - read bitline droop over 10 ns at 1.32 V and 125 C (mV)
     - 12.0
     - 12.6
     - 18.2
     - 12.3
     - 11.7
     - record, droop bench, extracted column

The write time row of the specification is the worst of 50 mismatch samples at ss and 1.08 V,
at -40 C and 125 C: 0.235 ns at -40 C (CI, with the drawn senses and write drivers). The shortest period was searched on the control bench with the period as a
parameter, from 5 ns down in steps of 0.5 and then 0.25 ns (and at 4.75 ns at ss in a second
run with ``POINTS`` and ``PERIODS`` set), first at the nominal sample and then with 50 mismatch
samples, and each point's result was run once on the whole macro with the
34-cycle period sequence, which read no bit wrong at any of them. Below it the write's end is the first to fail: the
write row below 10 % and WDEN low, with the previous DONE low before the start pulses end, at
least 0.25 ns before the next edge. At 4.75 ns at ss the worst of 50 samples leaves 0.068 ns at
-40 C and 0.223 ns at 125 C, at 3.0 ns at tt 0.219 ns, and at 3.75 ns at sf the nominal sample
0.203 ns. Setup and hold are the same for all 29 inputs to within 1 ps. A negative setup means
that data may still change after the CLK edge, because the register's clock lags CLK by 0.35 ns
at ss and 0.16 ns at ff. The access times at ss and ff move by under 1 % at half the step cap and
at reltol 1e-4 (``make record-convergence``).

.. image:: access.png

Area
----

The bitcell is 4.34 um by 2.02 um (8.77 um2). A drawn column of 16 cells with a tie row at each
end takes 4.34 um by 34.32 um at its pitch, 9.31 um2 a bit, so the array of 16 columns is
69.4 um by 34.3 um (2383 um2). Each column's write driver and two read senses are drawn under
it as one slice of the same pitch:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
     - Per bit
   * - column
     - 4.34 um by 34.32 um
     - 148.9 um2
     - 9.31 um2
   * - slice (column, write driver, two senses)
     - 4.34 um by 49.12 um
     - 213.2 um2
     - 13.32 um2
   * - array with its column periphery, 16 slices
     - 69.44 um by 49.12 um
     - 3411 um2
     - 13.32 um2

The decoders, the control and the input register are not drawn, so the macro's area is not
known yet.

.. image:: column_layout.png

.. image:: slice_layout.png

Hold butterfly
--------------

.. image:: butterfly.png

The butterfly of the nominal bitcell at tt and 1.08 V (``make record-butterfly``, schematic)
with the largest square in each lobe. Its hold SNM is 450 mV.

Real-number model
-----------------

``model/regfile.sv`` models the read path from parameters with physical names. The model bench
simulates the blocks at each corner for them, runs the model in Icarus and compares its access
time with a three-cycle transistor read of the whole macro. The replica's delay is formed from
its bitline capacitance, its stack's current and its trip, with the gate delay from that trip
to DONE as the one measured lump. The model reads 5.39 to 6.26 % early over the five corners
(CI, model bench, drawn senses and write drivers), against the 10 % that the specification
allows, because its replica bitline starts falling at full current at RWL's 50 % point. At ss
half the time-step caps moved the transistors' read by 0.82 % and reltol 1e-4 by 0.95 %, while
the model's access did not move (``make record-model-convergence``). The model also
carries the march-C self-test and a seeded sequence of 1024 writes and dual reads, a quarter of
them reading the row being written, with no wrong bit at any corner.
