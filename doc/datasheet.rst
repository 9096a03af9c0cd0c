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
two reads are evaluated first. Each read port raises its wordline, and a replica bitline, which
discharges about 1.55 times slower than a real one, ends the wordline and strobes the sense
latches. RD0 and RD1 change once, at that strobe, and hold until the strobe of the next cycle, so
they can be sampled by a flip-flop at the next rising edge of CLK.

The write follows once both sense latches have closed. Its wordline ends when a replica cell at
the far end of a loaded row has flipped, so the pulse follows the cell over every corner.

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

Timing and power
----------------

The figures, corners and the runs that made them are in the results table of the README. Input
setup and hold at the pins are not measured yet.
