# jinrow-regfile

jinrow-regfile is a 256-bit register file macro for IHP SG13G2: 16 words of 16 bits, two read
ports and one write port, built at transistor level and simulated in ngspice on the kit. It serves
the header-lookup stage of a network switch, where two reads and one write complete in every 5 ns
cycle from 1.08 V to 1.32 V and from -40 C to 125 C.

Every bit is a 10T cell in sg13_lv MOS. A 6T core is written through a differential pair of write
bitlines, and each read port is a two-transistor stack, gated by a storage node, on its own
single-ended read bitline. No read current flows through a storage node, so a read can't disturb
a cell and the core is sized for hold margin and write speed alone. The pins, the cycle and the
behaviour of a read of the address being written are in the [datasheet](doc/datasheet.rst).

```
 CLK  WE WA[3:0] WD[15:0]       RA0[3:0]        RA1[3:0]
  |    |    |       |              |               |
 +----------------------------------------------------------+
 | control (clock buffer, pulses, write replica cell)        |-- PCH_B0/1, SAE0/1, RWLEN0/1, WWLEN, WDEN
 | input_register (29 flops of our own, one clock driver)    |
 +----------------------------------------------------------+
   |             |               |                |
 row_decoder   write_driver    row_decoder      row_decoder        replica x2 (own predecoder
 (write)       x16             (read 0)         (read 1)           and wordline driver) -- DONE0/1
   | WWL[15:0]   | WBL/WBLB      | RWL0[15:0]     | RWL1[15:0]
 +----------------------------------------------------------+
 | array: 16 columns of 16 bitcells, estimated wire loads    |
 +----------------------------------------------------------+
   | RBL0[15:0]                  | RBL1[15:0]
 rbl_sense x16 (OUTN)          rbl_sense x16 (OUTP)
   | RD0[15:0]                   | RD1[15:0]
```

## Results

RESULTS_TABLE

## Energy by block

We split the power bench's supply into one zero-volt source for each block and integrated each
current over cycles 2 to 9 (schematic, tt, 1.2 V, 200 MHz, alternating data, the control as it
was before its pulses were widened). The total matches the power bench, 0.621 mW.

| Block | pJ a cycle | Budget |
|---|---|---|
| control, with its line drivers (WDEN, PCH_B, SAE, WWLEN) and the write replica | 0.92 | 0.20 |
| read sense, with the precharge of 32 read bitlines | 0.64 | 0.55 + 0.32 |
| input register and its clock | 0.49 | 0.55 |
| write drivers and write bitlines | 0.43 | 0.47 |
| read replicas, with their predecoders and wordline drivers | 0.27 | part of 0.32 |
| read decoders and wordlines | 0.21 | 0.35 for three |
| write decoder and wordlines | 0.11 | |
| array (leakage and cell switching) | 0.04 | 0.05 |
| total | 3.11 | 3.00 |

The control is the block to mend. Its fifteen-stage clock delay line, the two DONE chains and the
4x drivers on short lines toggle every cycle.

## Simulation time

A whole-macro cycle takes 42 s on one thread at tt (the `cycle` bench, 8 cycles in 5 min 39 s,
schematic, with ngspice's default relative tolerance). CI_TIME_LINE

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with pytest,
and `signoff`, the sign-off command installed on this machine. `signoff` judges every figure
against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine, two commands do all the set-up:

```
make typical    # builds the netlists and stimuli, then writes and reads the checkerboard at tt
make test       # the unit tests of the SNM fit, the stimulus and the readout
```

CI runs `.ci/run`, which installs what is missing, runs `make test` and then `signoff run` on
every configuration in `signoff/`, and prints the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics (bitcell, predecoder, wordline_driver, write_driver, rbl_sense, replica, write_replica, flop and the control's gates) |
| `netlist/` | SPICE levels: column, array, row_decoder, input_register, control, regfile |
| `benches/` | the signoff benches (snm, write, droop, cycle, checkerboard, power), block benches and recorded runs |
| `python/regfile/` | the butterfly SNM fit, the whole-macro stimulus and the readout of its waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, recorded results |

## Changes to the plan

- The control's start pulse STP0 is a NAND of CK and the seventh delay stage, and STP is nine
  stages wide from the sixth. The cycle latch of the plan is gone: WDEN is held low by STP0
  instead. Narrower pulses left latches half set at tt and at sf, -40 C (see `doc/failures.rst`).
- The write replica is a cell of its own, `write_replica`, a copy of the bitcell core that brings
  its storage nodes out through two minimum inverters, with the row and column load beside it.
- WDEN falls four long-channel stages after WDONE, because the wordline falls about 0.5 ns after
  WWLEN at ss.
- The sense inverter trips near 0.60 VDD, not 0.65, and the replica carries two stacks on 1.55
  real bitline loads each (from the read margin record in `doc/records/read_margin.rst`).
- Supply nets in the SPICE levels are called VPWR, and whole-macro benches name their supply node
  `supply`. Beside the parameter `vdd` that every signoff deck carries, ngspice connected a net
  called VDD to nothing once it was passed through a long subcircuit line, and every cell lost
  its state.
- Whole-macro benches start from the seeded state with `uic` and use ngspice's default relative
  tolerance, because the operating point of the whole macro alone took over ten minutes.

## Design review

The table of review findings, with the run or row that covers each, is `doc/design_review.rst`.
