* hold static noise margin of the bitcell: the transfer curves of its two inverters
*
* One bitcell in hold: write and read wordlines low, all four bitlines at {vdd}. Each storage
* node is forced in turn while the other is left free, which gives the transfer curve of the
* inverter that the forced node drives, with the leakage of the access and read devices as in
* the array. Both sweeps run in one circuit, so both curves carry the same mismatch sample.
*
* Reaching the inner nodes: ngspice flattens the instance xcell, and its inner nets q and qb
* become the nodes xcell.q and xcell.qb. A top-level element that names such a node is joined
* to the cell's own net (the same name is the same node). Each forcing source reaches its node
* through a resistor that is 1 mOhm while the node is forced and 1 TOhm while it is free.
*
* Output: butterfly.txt in the run's folder, one header line and then columns by name:
*   r_in r_out  the right inverter (MPR, MNR): q forced, qb read
*   l_in l_out  the left inverter (MPL, MNL): qb forced, q read
* Inputs are the nodes' own voltages, not the sources', so the forcing resistor drops nothing.
* python/regfile/snm.py reads it and prints hold_mv; this deck prints no figure of its own.

.param vdd=1.2

xcell wwl rwl0 rwl1 wbl wblb rbl0 rbl1 vdd 0 bitcell

vvdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl0 rbl0 0 {vdd}
vrbl1 rbl1 0 {vdd}

vfq fq 0 0
rfq fq xcell.q 1e12
vfqb fqb 0 0
rfqb fqb xcell.qb 1e12

.control
let top = @vvdd[dc]
let step = top / 1000
* the right inverter: force q, read qb
alter rfq 1e-3
alter rfqb 1e12
dc vfq 0 $&top $&step
let r_in = v(xcell.q)
let r_out = v(xcell.qb)
let r_force = v(fq)
* the left inverter: force qb, read q
alter rfq 1e12
alter rfqb 1e-3
dc vfqb 0 $&top $&step
let l_in = v(xcell.qb)
let l_out = v(xcell.q)
let l_force = v(fqb)
* both curves into this plot, on the same sweep
let r_in = dc1.r_in
let r_out = dc1.r_out
let r_force = dc1.r_force
* the forced node must follow its source, or the curves are of some other node
let r_miss = vecmax(abs(r_in - r_force))
let l_miss = vecmax(abs(l_in - l_force))
if r_miss > 1e-4 or l_miss > 1e-4
  echo ERROR: a forcing source does not hold its storage node
else
  set wr_singlescale
  set wr_vecnames
  wrdata butterfly.txt r_in r_out l_in l_out
end
.endc

.end
