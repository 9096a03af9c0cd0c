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
 | control (clock buffer, pulses, write replica cell)        |-- PCH_B, SAE, SAEB, RWLEN0/1, WWLEN, WDEN
 | input_register (29 flops of our own, one clock driver)    |
 +----------------------------------------------------------+
   |             |               |                |
 row_decoder   write_driver    row_decoder      row_decoder        replica, both ports (own
 (write)       x16             (read 0)         (read 1)           wordline driver) -- DONE
   | WWL[15:0]   | WBL/WBLB      | RWL0[15:0]     | RWL1[15:0]
 +----------------------------------------------------------+
 | array: 16 drawn columns of 16 bitcells, extracted (C only) |
 +----------------------------------------------------------+
   | RBL0[15:0]                  | RBL1[15:0]
 rbl_sense x16 (OUTN)          rbl_sense x16 (OUTP)
   | RD0[15:0]                   | RD1[15:0]
```

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit "Widen both strobes by
two stages for port 1's latch at ff, keep the replica's load for the column alone, and take the
pin figures of all four sweep corners into the flow", with an empty HOME, on all eight cores.
The whole-macro, write, droop, read margin, control and model benches run the drawn column, read
senses and write drivers as extracted (capacitance only) with every other block as its
schematic, which signoff reports as "on the schematic". The `snm` bench holds no column and runs
the bitcell schematic. Mismatch rows are mean minus three sigma over 50 fixed-seed samples for
hold SNM, and the worst of 50 samples otherwise. The table gives the worst figure over the
corners that each row names.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| function_typical, checkerboard (errors) | 0 | 0 | every corner | extracted column, senses, drivers | met |
| disturb (flips) | 0 | 0 | every corner | extracted column, senses, drivers | met |
| cycle, same_address (errors) | 0 | 0 | every corner | extracted column, senses, drivers | met |
| access_time | at most 3.5 ns | 3.212 ns (tt 1.933, ff 1.253, sf 2.569, fs 1.684) | ss | extracted column, senses, drivers | met |
| hold_snm, 1.08 V | at least 120 mV | 369.2 mV | fs | schematic | met |
| write_time, ss, 1.08 V, -40 C and 125 C | at most 1 ns | 0.235 ns | ss, -40 C | extracted column, senses, drivers | met |
| droop, 1.32 V, 125 C | at most 100 mV | 17.8 mV | ff | extracted column, senses, drivers | met |
| column_droop, 1.32 V, 125 C (column alone, `signoff/column.toml`) | at most 100 mV | 20.6 mV | ff | extracted column | met |
| precharge (own, `signoff/rbl_sense.toml`), sense alone on the column's read bitline | at most 0.5 ns | 0.470 ns | ss | extracted sense and column | met |
| write_swing (own, `signoff/write_driver.toml`), driver alone on the column's write bitlines | at most 0.3 ns | 0.974 ns | ss | extracted driver and column | missed, pending |
| power, 200 MHz | at most 0.6 mW | 0.645 mW | tt | extracted column, senses, drivers | missed, pending |
| model_access (model against a three-cycle transistor read) | at most 10 % | 6.26 % (5.39 % least) | fs | model and extracted column, senses, drivers | met |
| model_read_time (own), the model's access | at most 3.5 ns | 2.985 ns (tt 1.795, ff 1.169, sf 2.394, fs 1.558) | ss | model | met |
| model_random_reads (own), 1024 cycles | 0 | 0 | every corner | model | met |
| bist (failures), bist_reset (unknown outputs) | 0 | 0, 0 | | model, controller RTL | met |
| flow_setup, flow_hold (ns), flow_violations | at least 0, 0 | 0.105, 0.052, 0 | | routed controller | met |
| hold_snm_0v8 (stretch), 0.8 V, 125 C | at least 50 mV | 273.8 mV | ff | schematic | met |
| read_0v95 (stretch), 0.95 V, -40 C | 0 errors | 149 | ss | extracted column, senses, drivers | missed |
| replica_margin (own), 1.08 V | at least 0 ns | 0.214 ns | sf | extracted column, senses, drivers | met |
| strobe_rails (own), worst strobe level over the supply | 0.9 to 1.1 | 1.000 to 1.013 | sf | extracted column, senses, drivers | met |
| write_end_cold and write_end (own), margin to the next edge, ss and sf | at least 0.25 ns | 0.261 ns (0.429 ns at 125 C) | ss, -40 C | extracted column, senses, drivers | met |
| control_order (own), orders inside the cycle | at least 0.05 ns | 0.073 ns | ff | extracted column, senses, drivers | met |
| control_reads (own), reads of the row being written | 0 | 0 | ss, ff, sf | extracted column, senses, drivers | met |

The drawn column and the drawn read sense sign off in `signoff/column.toml` and
`signoff/rbl_sense.toml` with SIGNOFF PASS: zero DRC errors, an LVS match, their extraction,
their rows and their planted faults caught by LVS. The write driver's configuration and the
macro's end in SIGNOFF OPEN: every row is met except `write_swing` and `power`, which stand in
`signoff/pending`. The macro's three planted faults are caught (the droop row by the sense's
missing precharge contact, `model_read_time` by the replica's load, `bist` by the march).

Power was met at 0.597 mW with the senses and write drivers as schematics. Drawn and extracted
they add 0.23 pJ a cycle, and the macro takes 0.645 mW (`doc/failures.rst`, Power over its limit
once the periphery was drawn, and the energy table below). The write driver's rising line is
the other miss. The stretch read at 0.95 V, ss and -40 C still misses, because the read settles
about 5 ns after CLK. Nothing was changed for it, because the one lever with room, a smaller
replica factor, would give up the read margin that the replica keeps for a weak cell. The
recorded write run at sf leaves 3 of 50 samples unwritten in a power-up first cycle (pending).

## The control

One replica row times both read ports. STP sets the read latch, whose first gate raises RWLEN0
and RWLEN1, and the replica's DONE ends both through one gate each. The DONE chain opens SAE
and SAEB for nine stages, then turns the precharge on, and DONE falls once the replica
bitline is restored. DONE also sets the write latch, when WE was sampled high. The write
wordline rises as the read wordlines close, and the write replica at the far end of a loaded
row resets the latch once it has flipped. WDEN, which has driven the write bitlines since the
start of the cycle, falls with WWLEN, and the pair is equalized after the row has closed. The
flipped replica holds WDEN low until its target changes at the next edge, so no state of one
cycle is cleared by the next.

The control bench (`benches/control.sp`) runs the control with the read replica, the three
decoders on one row, a drawn column with its write driver and both senses, and the line loads,
over four cycles: a write of 1, a write of 0 while the row is read on both ports, a cycle
without a write and a write after it. Each decoder is cut to the selected row's driver with the
other rows' enable devices as its load, and the RD loads to the kit flip-flop's input stage.
Against the full decoders and flip-flops no figure moved by more than 2.2 ps at the nominal
sample of its four corners (`doc/records/reduced_benches.rst`). Its figures, worst of 50 samples
each in the CI run, are the `write_end`, `write_end_cold`, `control_order`, `control_reads` and
`strobe_rails` rows above: the write ends 0.429 ns before the next edge at ss and 125 C and
0.261 ns at ss and -40 C, the orders inside the cycle keep 0.073 ns at ff, and no read is wrong.

At ss and 125 C (nominal sample, the 5 ns run of `make record-period`) the later of the write
row below 10 % and WDEN low comes 0.64 ns before the next edge, and DONE has fallen 1.25 ns
before the next STP ends.

## The drawn column

One column of sixteen cells is drawn by `layout/column.tcl`, a Magic script of our own. The
bitcell is drawn once and placed sixteen times, mirrored row by row, with one row of substrate and
well ties at each end. The column carries, left to right on Metal2, an edge VSS shield, RBL0,
VSS, WBLB, VPWR, WBL, VSS, RBL1 and the next edge shield, which the neighbouring column shares.
The wordlines run on Metal3. `signoff run signoff/column.toml` judges it: zero DRC errors in the
PDK's deck, a unique LVS match, and the `column_droop` row on the extracted column alone.

| Item | Figure |
|---|---|
| bitcell pitch | 4.34 um by 2.02 um, 8.77 um2 |
| column with its tie rows | 4.34 um pitch by 34.32 um, 148.9 um2, 9.31 um2 a bit (4.55 um over its edge shields, which it shares with its neighbours) |
| PDK's two-port macros, 256x16 and 64x32 (SRAM datasheets) | 14.0 and 25.7 um2 a bit |
| read bitline, extracted wiring to all other nets | 14.3 fF (RBL0), 14.4 fF (RBL1) |
| write bitline | 18.5 fF (WBL), 18.8 fF (WBLB) |
| wordline, one column | 2.17 fF (WWL), 1.46 fF (RWL0, RWL1) |
| RBL1 to the next column's RBL0, two columns abutted (`make record-column-pair`) | 1.2 aF |
| LU.b, our own script (`make rules`) | worst N+ point 16.6 um from a substrate tie, limit 20 um |
| space beside wide metal, our own script | no violation |

The edge shield leaves 1.2 aF of the 3 fF that the schematic had assumed between neighbouring
read bitlines, so the array adds no coupling between columns. The extracted bitlines are heavier
than the 9 fF estimate, and the replicas' bitline and row loads now follow the extracted figures
(23.7 fF on the replica bitline for one stack at 1.55 bitlines, 23 fF and 35 fF of read and
write wordline). The column layout is shown in `doc/column_layout.png`.

![column](doc/column_layout.png)

## The drawn periphery

Each column's two read senses and its write driver are drawn under it by two more Magic scripts
of our own, `layout/rbl_sense.tcl` and `layout/write_driver.tcl`, so that a column with its
periphery is one slice of 4.34 um, the column's pitch. `layout/slice.py` places one slice and
sixteen side by side. Under the column's tie row sits the write driver, 4.0 um high, whose WBL
and WBLB stubs meet the column's write bitlines straight on. Under the driver sit the two
senses, each 2.17 um wide, port 1's mirrored about the slice's centre line, and each sense's
RBL stub runs straight up past the driver to its read bitline. PCH_B, SAE, SAEB, WDEN, VPWR and
VSS cross every slice on Metal3, so sixteen slices abut into whole lines. D enters each driver
on Metal2 between the two senses.

| Cell | Size | Devices | Lines across |
|---|---|---|---|
| `rbl_sense` | 2.17 um by 10.8 um, with a 5 um RBL stub above | 14 (the trip PMOS in three 0.5 um fingers) | PCH_B, SAE, SAEB, VPWR, VSS |
| `write_driver` | 4.34 um by 4.0 um | 12 | WDEN, VPWR, VSS |

Each drawn cell signs off in a configuration of its own, with the drawn column as its load:

| Configuration | Row of our own | Limit | Figure | Status |
|---|---|---|---|---|
| `signoff/rbl_sense.toml` | `precharge`: PCH_B 50 % to a read bitline restored from 0 V to 95 % of VDD | at most 0.5 ns at ss | 0.470 ns | met |
| `signoff/write_driver.toml` | `write_swing`: WDEN 50 % to the falling line below 10 % and the rising one above 90 %, after a cycle of equalization | at most 0.3 ns at ss | 0.973 ns | missed, pending |

The precharge PMOS is 0.65 um, widened from 0.5 um, because the drawn column and the sense's own
stub took 0.589 ns with 0.5 um. The write driver's rising line is slow because it climbs from
the equalized mid-rail through a 0.3 um pull-up and a 0.4 um header. Every driver that met
0.3 ns cost the power row (`doc/failures.rst`), so the drawn driver is kept and the row stands in
`signoff/pending`.

`signoff/regfile.toml` lists both cells with their layouts, so every bench that holds a sense or
a driver (the whole-macro benches, the control, write, droop, read margin and model benches)
runs it extracted, capacitance only. The 15 fF estimates on PCH_B, SAE, SAEB and WDEN have left
the macro, since each cell's extraction carries its share of each line. The block benches still
load the lines for the 30 senses and 15 drivers that they leave out, now with those cells'
extracted wiring (`benches/line_loads.inc`). The replica keeps its load of 1.55 bitlines of the
column alone (23.7 fF and a 0.775 um precharge). With the drawn sense's 1.3 fF of read bitline
wiring and its wider precharge it stands for about 1.46 drawn bitlines: loaded for the drawn
sense too (25.7 fF, 1.0 um), it delayed DONE and left the write end 0.227 ns before the next
edge at ss and -40 C, under the 0.25 ns of `write_end_cold`, while `replica_margin` keeps room
with the lighter replica (CI rows above). The trip of the drawn sense is 6 mV lower than the
schematic's (638.0 against 644.5 mV at ss, 699.3 against 705.9 mV at tt, DC sweep of the
extracted cell), because the trip PMOS is fingered, and the replica keeps the schematic's single
device.

| Item | Figure |
|---|---|
| slice (column, write driver, two senses) | 4.34 um by 49.12 um, 213.2 um2, 13.32 um2 a bit |
| array of 16 slices | 69.44 um by 49.12 um, 3411 um2, 13.32 um2 a bit |
| column alone, at its pitch | 4.34 um by 34.32 um, 148.9 um2, 9.31 um2 a bit |
| extracted wiring, sense / write driver (signoff's pex) | 7.22 fF / 5.90 fF |
| lines across 16 slices, extracted | PCH_B 14.9 fF, SAE 42.0 fF, SAEB 29.6 fF, WDEN 25.6 fF |
| sixteen slices abutted, the kit's three DRC decks (`make slice-drc`) | 0 errors |
| LU.b and wide metal, our own script on each cell and on the sixteen slices (`make rules`) | no violation; worst N+ point 7.41 um (sense), 1.67 um (driver), 16.6 um (sixteen slices, in the column) from a substrate tie, limit 20 um |

The supply straps between the cells, the register's D wiring below the senses and the routes
from the control to the first slice are not drawn. The slice is shown in `doc/slice_layout.png`.

![slice](doc/slice_layout.png)

## The model, the self-test and the flow

`model/regfile.sv` is a real-number model of the macro. A read raises the wordline at the clock
to wordline delay, one read stack discharges the bitline capacitance from VDD to the sense trip
at its read current, and the replica's delay after the wordline strobes the latch, which drives
RD one strobe to RD delay later. A bitline that trips after the strobe has opened moves RD that
much later, and one that trips after the latch has closed reads as precharged. Both reads take
the words stored before the edge, and the write lands once they are latched, as in the
datasheet. The `model` bench (`benches/model.sh`) simulates the blocks at each corner for these
parameters, the extracted column for the bitline and the read path for the delays, then runs the
model in Icarus and a three-cycle whole-macro read on transistors, and prints
`access_error_pct`. Our own rows hold the model's access time to the 3.5 ns limit and count its
wrong bits over 1024 seeded cycles, a quarter of them reading the row being written. They run
on `model_time`, the same bench without its transistor read (`benches/model.sh --model-only`),
so the planted replica fault, which fails the model's access row, reruns no whole-macro
transient.

The replica's delay is formed as the bitline's fall is. Its bitline capacitance is discharged
from VDD to the trip of its skewed inverter at its stack's current, averaged over that swing,
and each of the three comes from a block run on the replica's netlist
(`benches/model/replica_trip.inc`, `replica_current.inc` and `replica_bitline.inc`), so a change
to the replica's load moves the model's strobe. The one measured lump is
`replica_trip_to_done_ns`, the gate delay from the replica bitline crossing that trip to DONE at
50 %, taken in the reduced read path. The model bench at tt gave 31.2 fF, 45.2 uA, 0.706 V and
0.254 ns, a fall of 0.341 ns against 0.388 ns from the replica's RWL to its trip on transistors.
The fall starts at RWL's 50 % point at full current in the model, while the stack's current is
still rising with RWL, so the model's fall is 11 to 12 % short and its access 4.6 to 5.3 % early
at the five corners (`signoff sim signoff/regfile.toml model --corner` each).

`rtl/march_c.sv` runs march C over the 16 words in 97 cycles. Each read-then-write element takes
one cycle an address by the read-before-write rule, and both ports are compared on every read,
one cycle later. The `bist` bench runs it around the model on a good memory and with two cells
held stuck by the testbench, and the controller must report each at its address. `bist_reset`
is the Icarus reset test. `benches/flow.sh` takes the controller through the stock OpenROAD flow
at 5 ns with the slow and fast libraries, a 5 % derate and the macro's measured pin figures
(`flow/macro_timing.tcl`), in about 80 s on two threads.

| Planted fault | Patch | Caught by |
|---|---|---|
| precharge drain left without its contact in the drawn read sense | `tests/faults/precharge_drain_contact_missing.patch` | `droop` row |
| precharge source on VSS in the read sense's schematic | `tests/faults/precharge_source_on_vss.patch` | LVS in `signoff/rbl_sense.toml` |
| replica bitline still loaded for two stacks after the second was removed | `tests/faults/replica_load_for_two_stacks.patch` | `model_read_time` row (the model's access time, on the `model_time` bench) |
| march-C down elements stop at address 1 | `tests/faults/march_c_down_skips_address_0.patch` | `bist` row |
| column rows mirrored the wrong way | `tests/faults/column_rows_mirrored.patch` | LVS in `signoff/column.toml` |

## Recorded runs

These runs are longer than CI allows or lie outside the rows. Each is a make target. The rows
marked "drawn periphery", the pin-timing sweep and the slice's DRC ran on the present circuit.
Every other run in this table ran before the senses and write drivers were drawn, with their
schematics, the extracted column and the 15 fF line estimates, and has not been repeated. The
drawn periphery's figures at every corner are the CI rows above. Rows marked "previous landing" ran on the circuit before the last power
changes (write bitlines restored high, a precharge and strobe set a port, two replica stacks,
three register clock drivers a phase) and compare bench settings rather than the circuit.

| Run | Command | View | Result |
|---|---|---|---|
| cycle bench at ss at half its 40 ps cap and at reltol 1e-4, drawn periphery | `make record-convergence` (ss) | extracted column, senses and drivers | access 3.280, 3.254 (-0.79 %) and 3.251 ns (-0.88 %), 0 errors and 0 same-address errors in each |
| power bench at tt at half its cap, drawn periphery | `make record-half-cap` (power:tt) | extracted column, senses and drivers | 0.64329 and 0.64216 mW (-0.18 %) |
| energy by block, drawn periphery | `make record-energy` | extracted column, senses and drivers | the table below |
| shortest working period (R25) | `make record-period` | extracted column | control bench, nominal then 50 samples: 3.25 ns at tt, 5.0 ns at ss (125 C and -40 C), 4.0 ns at sf; the 34-cycle sequence on the whole macro at each read no bit wrong. Below each, the write's end margin is the first to fail (the datasheet) |
| energy by block, power bench at tt | `make record-energy` | extracted column | the table below |
| whole-macro benches at half their 40 ps step cap | `make record-half-cap` for power at tt and cycle at ss | extracted column | power 0.59697 and 0.59422 mW (-0.46 %), ss access 3.014 and 2.990 ns (-0.8 %), no error count changed. The other points (every cycle corner, checkerboard, model) are from the previous landing, within 0.61 % (`doc/records/reduced_macro.rst`) |
| cycle bench at half the 40 ps step cap and at reltol 1e-4, ss and ff (R10) | `make record-convergence` | extracted column | ss: access 3.014, 2.990 (-0.8 %) and 2.986 ns (-0.9 %). ff: 1.179, 1.182 (+0.3 %) and 1.169 ns (-0.8 %). Every run read with 0 errors and 0 same-address errors. |
| model bench at ss at half its step caps and at reltol 1e-4, drawn periphery | `make record-model-convergence` | extracted column, senses and drivers, model | model access 2.985 ns in all three; transistors 3.155, 3.129 (-0.82 %) and 3.125 ns (-0.95 %); access error 5.39, 4.60 and 4.48 %; no wrong bit in any run |
| energy, write time, droop, leakage, earliest RD change at every corner | `make record-datasheet` | extracted column | the datasheet's corner table |
| setup and hold of every input at the pins, ss at 125 C and -40 C, sf and ff (R8, R20) | `make record-pin-timing` | control and input register schematics, 10 ps cap | setup -0.146 ns (ss), -0.139 ns (ss, -40 C), -0.121 ns (sf) and -0.074 ns (ff); hold 0.169, 0.157, 0.157 and 0.081 ns; the same for all 29 inputs. ss and ff ran in one sweep on the present register, ss at -40 C and sf in a second (182.6 min) |
| shortest bench of each block at the crossings (below) | `make record-crossings` | extracted column, schematic blocks | every block works at every crossing |
| write at sf, 1.08 V, -40 C, 50 samples (R3) | `make record-write-sf` | extracted column | 47 samples written by the control's own pulse, worst 0.828 ns and next 0.214 ns; in samples 29, 33 and 50 the power-up state opened the wordline before the first edge and the cell was not written (`doc/failures.rst`, pending) |
| read stack and sense trip mismatch at ss and sf, 100 samples (R5) | `make record-read-margin` | bitcell and sense schematics, first landing | the replica factor of 1.55 (`doc/records/read_margin.rst`). The bitcell and the sense are unchanged since, and the run was not repeated |
| one write and two reads at tt and ss with inner nets, and the butterfly at 1.08 V | `make record-waveforms`, `make record-butterfly` | extracted column, bitcell schematic | the datasheet's plots |
| two columns abutted and extracted (R13) | `make record-column-pair` | extracted | 1.2 aF between RBL1 and the next RBL0 |
| sixteen slices abutted, the kit's three DRC decks | `make slice-drc` (also in CI) | drawn | 0 errors |
| block benches with the decoders reduced, against the full decoders and kit flip-flops (R23), previous landing | `make record-reduced-blocks` | extracted column, schematic blocks | no figure moved by more than 2.2 ps or 1 % (`doc/records/reduced_benches.rst`) |
| block benches at half their step caps, the same points, previous landing | `make record-reduced-convergence` | extracted column, schematic blocks | worst the control's write end margin at ss, 0.6069 ns against 0.6125 ns (-0.92 %, trapezoidal at 20 and 10 ps) |
| RD loads as the kit flip-flop's input stage against the whole cell, tt (R23), previous landing | `make record-read-loads` | extracted column | access 1.8702 ns both, power 0.68877 against 0.68872 mW (`doc/records/reduced_macro.rst`) |

The whole-macro benches cap their step at 40 ps. The 0.95 V point of the stretch read keeps
20 ps, because at 40 ps its count of wrong bits moved from 125 to 139 on the previous landing.
Its run at 10 ps has not been made. The cycle bench at ss and ff now moves by under 1 % at half
the cap and at reltol 1e-4, so the whole-macro benches keep reltol 1e-3. The start-seed record
of the first landing (R4) was not run again, because it rewrites the cycle stimulus that the
other records read, and it is no longer given.

In the model bench at ss the transistor read moves by 0.82 % at half the caps and by 0.95 % at
reltol 1e-4 with the drawn periphery, while the model's access does not move, so the access
error goes from 5.39 to 4.48 %. On the schematic periphery it had moved by 1.1 % at reltol 1e-4.

The crossings are slow and cold (ss, 1.08 V, -40 C), and fast and hot at the lowest supply (ff
and fs, 1.08 V, 125 C). Every bench ran at its nominal sample. The design has no resistor or
capacitor of the PDK, so the crossing of passives against transistors does not apply.

| Block | Bench and figure | ss, -40 C | ff, 125 C | fs, 125 C |
|---|---|---|---|---|
| bitcell | `snm`, hold SNM at 1.08 V | 487 mV | 390 mV | 404 mV |
| write path | `write`, wordline to crossing | 0.195 ns | 0.113 ns | 0.134 ns |
| column and sense | `droop`, 10 ns | 12.3 mV | 16.4 mV | 10.2 mV |
| control | `control`, worst strobe level over the supply / SAE width | 1.019 / 0.425 ns | 1.006 / 0.249 ns | 1.010 / 0.320 ns |
| whole macro | `cycle`, access and errors | 3.110 ns, 0 | 1.808 ns, 0 | 2.300 ns, 0 |
| row decoder | `blocks/decoder.sp`, far-end rise / highest unselected line | 0.136 ns / 2.2 % | 0.109 ns / 3.0 % | 0.135 ns / 2.5 % |
| write driver | `blocks/write_driver.sp`, swing / errors | 0.258 ns / 0 | 0.156 ns / 0 | 0.185 ns / 0 |
| input register flop | `blocks/flop.sp`, clock to Q / race errors | 0.471 ns / 0 | 0.287 ns / 0 | 0.374 ns / 0 |

## Energy by block

`make record-energy` splits the power bench's supply into one zero-volt source for each block
and integrates each current over cycles 2 to 9 (tt, 1.2 V, 200 MHz, alternating data). "Before"
is the previous landing's circuit and "schematic periphery" the last power round's, both with
the senses and write drivers as schematics and the 15 fF line estimates. "Drawn periphery" is
the present circuit, with the senses and write drivers drawn and extracted
(`benches/records/energy.sh` on commit "Plant the precharge fault in the drawn sense's layout for
the droop row, and catch the schematic one by the sense's LVS").

| Block | Before, pJ a cycle | Schematic periphery | Drawn periphery | Budget |
|---|---|---|---|---|
| control, with its line drivers (WDEN, PCH_B, SAE, SAEB, RWLEN0/1, WWLEN) and the write replica | 1.064 | 0.930 | 1.018 | 0.935 |
| read senses, with the precharge of 32 read bitlines | 0.703 | 0.689 | 0.793 | 0.690 |
| input register and its clock | 0.483 | 0.464 | 0.470 | 0.465 |
| write drivers and write bitlines | 0.631 | 0.378 | 0.409 | 0.380 |
| read decoders and wordlines | 0.223 | 0.223 | 0.223 | 0.225 |
| read replica | 0.176 | 0.131 | 0.133 | 0.132 |
| write decoder and wordlines | 0.126 | 0.126 | 0.126 | 0.127 |
| array (leakage and cell switching) | 0.045 | 0.044 | 0.045 | 0.045 |
| total | 3.451 (0.690 mW) | 2.985 (0.597 mW) | 3.216 (0.643 mW) | 2.999 (0.600 mW) |

The write bitlines gave most of the last round's saving: each write used to pull one line of
every column to ground and restore it, and now a changing column swings each line by half the
supply from the equalized level. Every column of the power bench changes in every cycle, so a
column that keeps its data still costs the same half swing. Sharing the pair only when the data
changes, as the cited scheme does, would spare those columns but not this bench.

The drawn periphery costs 0.231 pJ a cycle over its schematics. The senses take 0.104 pJ of it,
in the wiring of the nodes that flip on every read (sense, store, OUTP and OUTN, 0.7 to 1.7 fF
each) and of their read bitline stubs. The control takes 0.088 pJ, because the extracted lines
carry 15 to 42 fF where 15 fF was estimated, and SAE now has two drivers. The drivers take the
rest. The macro misses the power row at 0.643 mW, and the budget, which adds up to the 0.6 mW of
the specification, is not met by the control, the senses or the drivers (`doc/failures.rst`,
Power over its limit once the periphery was drawn).

## Simulation time

CI must finish on a two-core machine inside its 120 minutes. The clean-clone `.ci/run` of the
commit before the last circuit change ("Plant the precharge fault in the drawn sense's layout
for the droop row, and catch the schematic one by the sense's LVS"), confined to two cores with
`taskset -c 0,1` and an empty HOME while recorded runs used the other six, took 5884 s of wall
time and 192.9 CPU-minutes (11471 s user, 102 s system), within the 110 minutes and 200
CPU-minutes that we hold it to, but well over the 30 minutes that CI aims at. The last commit
adds two inverter stages to the control and runs in the same benches. Its own run used all eight
cores: 1620 s of wall time and 200.7 CPU-minutes (11935 s user, 109 s system), 0.7 over the 200
that we hold it to, which stands in `signoff/pending`. The previous landing took 186.6
CPU-minutes on two cores, before the senses and write drivers were drawn.

No corner, sample, cycle, row or fault was dropped to get there. The runs were made cheaper instead:

- The block benches cut each decoder to the selected row's driver with the other rows' enable
  devices as its load, and integrate trapezoidally at the cap where half of it moves no figure
  by 1 %. The control bench went from 69 to 17 s a sample at ss. They keep the configuration's
  reltol of 1e-4, because 1e-3 moved no figure and saved no time while the step sat at the cap.
- RD drives the kit flip-flop's input stage with its clocking rather than the whole cell, 10 to
  15 % of every whole-macro run.
- The whole-macro transients cap their step at 40 ps rather than 20 ps (20 ps remains at the
  0.95 V point), 20 to 35 % of a run, and start 1 ns sooner.
- The checkerboard runs its 34 cycles as one deck, with one power-up cycle a corner in place of
  two.

A whole-macro run spends about 13 s reading and setting up its 5,000 devices, and the control
bench about 3 s, most of it in the expansion of the kit's device subcircuits.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, Icarus Verilog,
Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with its venv module
(matplotlib for `make plots`), and `signoff`, the sign-off command installed on this machine.
`make test` and `make rules` run in a virtual environment under `build/venv`, which make
creates from the first `python3` on PATH and fills with pytest, numpy and klayout from PyPI, so
a Debian python3 that refuses `pip install` outside one serves as well. `signoff` judges every figure
against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine, two commands do all the set-up:

```
make typical    # builds the netlists, the drawn cells and the stimuli, then writes and reads the checkerboard at tt
make test       # the unit tests of the SNM fit, the stimulus, the readout, the model bench, the pin-timing sweep, the period search's judge, the layout rule script and the DRC report reader
```

CI runs `.ci/run`, which installs what is missing, runs `make test`, `make rules` (our own
LU.b and wide-metal spacing script on each drawn cell and on sixteen slices) and `make slice-drc`
(the kit's DRC decks on sixteen slices) and then `signoff run` on every configuration in
`signoff/`, and prints the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics (bitcell, predecoder, wordline_driver, write_driver, rbl_sense, replica, write_replica, flop and the control's gates) |
| `netlist/` | SPICE levels: column, array, row_decoder, input_register, control, regfile |
| `layout/` | the Magic scripts of the column, the read sense and the write driver with their shared drawing helpers, the column pair, the slice placement and the plot script |
| `model/` | the real-number SystemVerilog model of the macro and its read testbench |
| `rtl/` | the march-C self-test controller |
| `flow/` | the controller's OpenROAD flow settings, SDC and the macro's pin figures |
| `benches/` | the signoff benches (snm, write, droop, read_margin, control, cycle, checkerboard, power, model, model_time, bist, bist_reset, flow, column_droop, precharge, write_swing), block benches and recorded runs |
| `python/regfile/` | the butterfly SNM fit, the whole-macro stimulus and sequences, the readout of its waveforms, the model bench's parameters and figures, the pin-timing sweep, the period search's judge, the energy split by block, the layout rule script, the DRC report reader and the datasheet plots |
| `signoff/` | the configurations of the macro, the drawn column, the read sense and the write driver, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review table, design failures, recorded results |

## Changes to the plan

- The control's start pulse STP is nine stages wide from the sixth delay stage. STP0, a NAND of
  CK and the seventh stage, only holds WDEN low while the register outputs move. The cycle latch
  and the read-finished latches of the plan are gone, so no latch of one cycle is cleared by the
  next (see `doc/failures.rst`).
- One replica times both read ports, which start together, where the plan had one a port. Its
  wordline driver takes RWLEN0 with its predecoded inputs held high.
- The write starts at DONE, not once both strobes have closed. DONE ends both read wordlines,
  and the storage nodes of the written row cross 0.066 ns or more after both read wordlines are
  below 10 % (the `control_order` row), so a read of that row still returns the old word. The
  write latch is set by DONE and reset by the flipped write replica or by WE low.
- The enable of each row decoder goes into its wordline drivers, a NAND3 of the two predecoded
  lines and the enable, rather than into the upper predecoder, which saves two stages on each
  edge of every wordline.
- WDEN falls on WWLEN's fall, through a gate of its own (`wden_gate`), while the row is still
  closing. The plan restored both write bitlines high between writes. Each write driver now
  equalizes its pair through a 0.5 um transmission gate while WDEN is low and drives both lines
  while it is high, so a changing column draws half of C*VDD^2 and the low line passes 40 % of
  the supply only after the row is below 10 %. WDEN is held low by the flipped replica until the
  replica's target has changed at the next edge.
- Both ports share one precharge line (PCH_B) and one strobe pair (SAE, SAEB), where the plan
  had a set a port. The lines across the columns (PCH_B, SAE, SAEB, WDEN) are drawn in the
  senses and write drivers and carry their extracted wiring, 15 to 42 fF a line, in place of the
  plan's 0.2 fF/um estimate. SAE is driven by two 4x inverters.
- The columns, and the slices with their senses and write driver, repeat at 4.34 um, the drawn
  column's pitch. The plan's 4.55 um is the column's extent over the edge shields that
  neighbouring columns share.
- The write driver's budget of a full swing within 0.3 ns at ss was set for a pair held high
  between writes. With the pair equalized at mid-rail the rising line takes 0.97 ns at ss, the
  falling one 0.25 ns, and the write is set by the falling line (0.23 ns write time at ss). The
  row stands in `signoff/pending`, because every faster driver tried cost the power row.
- The sense's precharge PMOS is 0.65 um rather than 0.5 um, so that it restores the drawn
  column's read bitline to 95 % within 0.5 ns at ss.
- The register's clock phases are driven by two 4x inverters each, for the power row.
- The write replica is a cell of its own, `write_replica`, a copy of the bitcell core that brings
  its storage nodes out through two minimum inverters, with the row and column load beside it.
- The sense inverter trips near 0.60 VDD, not 0.65, and the replica carries one stack on 1.55
  real bitline loads, where the plan had two (from the read margin record in
  `doc/records/read_margin.rst`). One stack covers about 3.6 sigma of its own mismatch by that
  record's rule, against 4 with two stacks, and the 50-sample `replica_margin` row stays met.
- Supply nets in the SPICE levels are called VPWR, and whole-macro benches name their supply node
  `supply`. Beside the parameter `vdd` that every signoff deck carries, ngspice connected a net
  called VDD to nothing once it was passed through a long subcircuit line, and every cell lost
  its state.
- Whole-macro benches start from the seeded state with `uic` and use ngspice's default relative
  tolerance, because the operating point of the whole macro alone took over ten minutes. They
  cap the time step (40 ps, see the last item) and solve with KLU, which gave the default
  solver's waveforms in 83 % of its time.
- SAE and SAEB come from gates of their own off the DONE chain, one stage apart, so neither is a
  narrowed copy of the other. RWLEN is a NOR of DONE and the read latch's first gate, so the
  read wordline starts one gate after STP and ends one gate after DONE.
- The column carries WBLB left of WBL, because the drawn cell is point symmetric and the node
  beside read port 0's stack is QB. The substrate and well ties sit in one row at each end of the
  column rather than in the cells.
- The replica's bitline and row loads follow the extracted column (14.3 fF a read bitline against
  9 fF estimated).
- The model's parameters are the plan's five (clock to wordline, read current, bitline
  capacitance, sense trip, strobe delay as the replica's delay) and two more, the strobe width,
  which decides whether a late bitline is read, and the strobe to RD delay.
- The flow takes RD's latest arrival from the worst measured access time, rounded up to 3.30 ns
  (3.212 ns at ss in CI, 3.28 ns with the replica loaded for the drawn sense), not from the
  3.5 ns limit, and its earliest from the fastest measured RD change (1.09 ns at ff), with the
  pin setup and hold of the worst of the four sweep corners.
- The checkerboard bench runs its 34 cycles as one deck. It ran as two halves side by side while
  CI had eight cores, which cost a second power-up cycle and start for each corner.
- The block benches (control, write, read margin and the model's read path) cut each decoder to
  the selected row's driver with the other rows' enable devices as its load, and integrate
  trapezoidally at their own caps. RD is loaded by the kit flip-flop's input stage with its
  clocking in every bench. The whole-macro transients cap their step at 40 ps, 20 ps at the
  0.95 V point, and the first edge comes at 2 ns.

## Design review

The table of review findings, with the run or row that covers each, is `doc/design_review.rst`.
