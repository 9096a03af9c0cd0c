jinrow-regfile hold static noise margin of the bitcell
* Each storage node is forced in turn through its flattened name (xcell.q, xcell.qb), which
* ngspice joins to the cell's own net. The forcing resistor is switched between 1 mOhm and
* 1 TOhm, so both curves come from one circuit and one mismatch sample.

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
let r_amps = vecmax(abs(i(vfq)))
* the left inverter: force qb, read q
alter rfq 1e12
alter rfqb 1e-3
dc vfqb 0 $&top $&step
let l_in = v(xcell.qb)
let l_out = v(xcell.q)
let l_force = v(fqb)
let l_amps = vecmax(abs(i(vfqb)))
* both curves into this plot, on the same sweep
let r_in = dc1.r_in
let r_out = dc1.r_out
let r_force = dc1.r_force
let r_amps = dc1.r_amps
* The forced node must follow its source, and the source must fight the inverter that drives the
* node (microamps mid-sweep). A name that missed the cell's net would be a node of its own, which
* follows the source but draws nothing from it.
let r_miss = vecmax(abs(r_in - r_force))
let l_miss = vecmax(abs(l_in - l_force))
if r_miss > 1e-4 or l_miss > 1e-4
  echo ERROR: a forcing source does not hold its storage node
else
  if r_amps < 1e-8 or l_amps < 1e-8
    echo ERROR: a forcing source drives no current - xcell.q or xcell.qb is not a net of the cell
  else
    set wr_singlescale
    set wr_vecnames
    wrdata butterfly.txt r_in r_out l_in l_out
  end
end
.endc

.end
