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
