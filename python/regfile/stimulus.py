"""Writes the input sources, start state and probes of a whole-macro bench as an ngspice include.

usage: python3 -m regfile.stimulus BENCH SEED OUT [PERIOD_NS [CYCLES]]
"""

import io
import random
import sys

from . import scenario
from .scenario import BITS, PERIOD_NS, WORDS

EDGE_NS = 0.1
SOURCE_OHMS = "1k"

# Latch pairs of the control that power up in a random state
LATCHES = [("rq", "rqb"), ("wq", "wqb")]


def pins():
    return (["we"] + [f"wa{bit}" for bit in range(4)] + [f"wd{bit}" for bit in range(BITS)]
            + [f"ra0_{bit}" for bit in range(4)] + [f"ra1_{bit}" for bit in range(4)])


def levels(cycle):
    """The logic level of every input pin during one cycle, in the order of pins()."""
    def bits(value, count):
        return [(value >> bit) & 1 for bit in range(count)]
    return [cycle.we] + bits(cycle.wa, 4) + bits(cycle.wd, BITS) + bits(cycle.ra0, 4) + bits(cycle.ra1, 4)


def pwl(values, period=PERIOD_NS):
    """PWL points of a pin that takes values[k] from half a cycle before edge k, with 100 ps edges.

    The first edge comes less than half a cycle after the supply ramp, so the first cycle's levels are
    applied at the end of the ramp."""
    points, level = ["0", "0"], 0
    for index, value in enumerate(values):
        if value != level:
            start = max(scenario.edge_ns(index, period) - period / 2, scenario.RAMP_NS)
            points += [f"{start:.3f}n", "{vdd}" if level else "0", f"{start + EDGE_NS:.3f}n", "{vdd}" if value else "0"]
            level = value
    return " ".join(points)


def cell_node(row, column, node="q"):
    """A storage node as the extracted column names it (xcellN_q for the schematic's xcellN.q)."""
    return f"xdut.xarray.xcol{column}.xcell{row}_{node}"


def write(bench, seed, stream, period=PERIOD_NS, count=None):
    """The include of a bench, or of its first count cycles for a shortened trial."""
    cycles = scenario.BENCHES[bench]()
    if count is not None:
        if not 1 <= count <= len(cycles):
            raise ValueError(f"{bench} has {len(cycles)} cycles, not {count}")
        cycles = cycles[:count]
    stop_ns = scenario.edge_ns(len(cycles), period)
    lines = [f"* start seed {seed}", f"* period {period:g} ns", f"* cycles {len(cycles)}", "",
             "* SUPPLY RAMP AND CLOCK",
             f"vsupply supply 0 pwl(0 {{vdd/2}} {scenario.RAMP_NS}n {{vdd}})",
             f"vclk clk_source 0 pulse(0 {{vdd}} {scenario.FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n "
             f"{period / 2 - EDGE_NS:g}n {period:g}n)",
             f"rclk clk_source clk {SOURCE_OHMS}", "", "* INPUTS"]
    table = [levels(cycle) for cycle in cycles]
    for index, pin in enumerate(pins()):
        lines.append(f"v{pin} {pin}_source 0 pwl({pwl([row[index] for row in table], period)})")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")

    lines += ["", "* START STATE"]
    words = scenario.start_pattern(seed)
    for row in range(WORDS):
        for column in range(BITS):
            high = (words[row] >> column) & 1
            lines.append(f".ic v({cell_node(row, column)})={{{'vdd/2' if high else '0'}}} "
                         f"v({cell_node(row, column, 'qb')})={{{'0' if high else 'vdd/2'}}}")
    generator = random.Random(seed)
    for one, other in LATCHES + [("xrwcell.q", "xrwcell.qb")]:
        high = generator.getrandbits(1)
        lines.append(f".ic v(xdut.xcontrol.{one})={{{'vdd/2' if high else '0'}}} "
                     f"v(xdut.xcontrol.{other})={{{'0' if high else 'vdd/2'}}}")

    lines += ["", "* PROBES", ".save v(clk) " + " ".join(f"v(rd{port}_{bit})" for port in (0, 1) for bit in range(BITS))]
    for row in range(WORDS):
        lines.append(".save " + " ".join(f"v({cell_node(row, column)})" for column in range(BITS)))
    lines.append(f"* stop at {stop_ns:g} ns")
    stream.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) not in (3, 4, 5) or argv[0] not in scenario.BENCHES:
        sys.exit(f"usage: python3 -m regfile.stimulus {{{','.join(scenario.BENCHES)}}} SEED OUT "
                 "[PERIOD_NS [CYCLES]]")
    try:
        period = float(argv[3]) if len(argv) >= 4 else PERIOD_NS
        count = int(argv[4]) if len(argv) == 5 else None
        if not period > 0:
            raise ValueError(f"the period must be positive, not {argv[3]}")
        include = io.StringIO()
        write(argv[0], int(argv[1]), include, period, count)
    except ValueError as error:
        sys.exit(f"stimulus: {error}")
    with open(argv[2], "w") as stream:
        stream.write(include.getvalue())


if __name__ == "__main__":
    main(sys.argv[1:])
