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

All figures are from the schematic with estimated wire loads, from one `signoff run` in a clean
clone of the commit before the droop bench took its figure from the supply (`.ci/run`, 33 minutes of wall time on 8 cores, the spec check 1703 s).
Mismatch rows are mean minus three sigma over 50 fixed-seed samples. Per-corner figures of the
whole-macro benches come from the same run's `values.csv`.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| function_typical (checkerboard errors) | 0 | 0 | | | | | met |
| checkerboard (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| disturb (flips) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| cycle (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| same_address (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access_time | at most 3.5 ns | 1.64 | 2.70 | 1.08 | 2.23 | 1.41 | met |
| hold_snm, 1.08 V | at least 120 mV | 419.3 | | | | | met |
| hold_snm_corners (own row), 1.08 V | at least 120 mV | | 411.9 | 408.3 | 427.2 | 369.2 | met |
| write_time, ss, 1.08 V, -40 C and 125 C | at most 1 ns | | 0.180 | | | | met |
| droop, 1.32 V, 125 C | at most 100 mV | | | 30.9 | | | met |
| power, 200 MHz | at most 0.6 mW | 0.630 | | | | | missed, pending |
| model_access | at most 10 % | | | | | | not built, pending |
| bist, bist_reset, flow_setup, flow_hold, flow_violations | | | | | | | not built, pending |
| hold_snm_0v8 (stretch), 0.8 V, 125 C | at least 50 mV | 296.2 | | | | | met |
| read_0v95 (stretch), ss, 0.95 V, -40 C | 0 errors | | failed | | | | not measured, see below |

The hold SNM of the own row at ss, ff and sf is from the snm runs made while the bench was
written (`signoff sim ... snm --corner X`, 50 samples each), and fs is the CI run's worst. The
stretch read at 0.95 V, ss and -40 C did not read: one RD bit of a timed cycle never changed, so
the readout gave no figure. It gates nothing and has not been looked at yet. At tt, 0.95 V and
-40 C the cycle bench read correctly with 3.11 ns of access.

Recorded runs outside CI (schematic):

| Run | Command | Result |
|---|---|---|
| write at sf, 1.08 V, -40 C, 50 samples (review R3) | `make record-write-sf` | worst 0.116 ns, every sample written by the control's own pulse |
| read stack and sense trip mismatch at ss and sf, 100 samples (R5) | `make record-read-margin` | replica factor 1.55 with two stacks, `doc/records/read_margin.rst` |
| cycle bench at tt from three start seeds (R4) | `make record-start-seeds` | seeds 1, 2 and 3: 0 errors, 0 same-address errors, access 1.640, 1.648 and 1.648 ns |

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
schematic, with ngspice's default relative tolerance). That CI run took 33 minutes on 8 cores, with the checkerboard at the five corners
as its longest runs.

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
