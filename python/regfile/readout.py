"""Figures of a whole-macro bench from the waveforms that its deck wrote.

usage: python3 -m regfile.readout BENCH STIMULUS RUN_FOLDER VDD
       python3 -m regfile.readout earliest BENCH STIMULUS RUN_FOLDER VDD
       python3 -m regfile.readout wrong BENCH STIMULUS RUN_FOLDER VDD
"""

import dataclasses
import math
import re
import sys
from pathlib import Path

from . import scenario
from .scenario import BITS, PERIOD_NS, WORDS

FIGURES = {"cycle": ("access_ns", "errors", "same_address_errors"),
           "checkerboard": ("errors", "flips"),
           "power": ("errors",),
           "model_read": ("access_ns", "errors", "same_address_errors"),
           "period": ("errors", "same_address_errors")}


class ReadoutError(Exception):
    pass


def read_table(path):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ReadoutError(f"{path} holds no data")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    # wrdata of 'all' repeats the time column at the end
    first = {name: index for index, name in reversed(list(enumerate(names)))}
    columns = {name: [] for name in first}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ReadoutError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadoutError(f"{path}, line {number}: not a number") from None
        for name, index in first.items():
            if not math.isfinite(values[index]):
                raise ReadoutError(f"{path}, line {number}: {name} is {values[index]}")
            columns[name].append(values[index])
    time = columns.get("time")
    if not time or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ReadoutError(f"{path} has no rising time column")
    return columns


def column(table, name, path="the table"):
    if name not in table:
        raise ReadoutError(f"{path} has no {name}")
    return table[name]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ReadoutError(f"no sample at {when * 1e9:g} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, start, stop, rising=None):
    """Times in [start, stop) where the waveform passes through level."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0) and (rising is None or rising == (after > before)):
            when = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start <= when < stop:
                found.append(when)
    return found


def rd_names(port):
    return [f"rd{port}_{bit}" for bit in range(BITS)]


def word_at(table, port, when, vdd):
    time = table["time"]
    return sum((value_at(time, column(table, name), when) > vdd / 2) << bit for bit, name in enumerate(rd_names(port)))


# FIGURES

@dataclasses.dataclass(frozen=True)
class WrongRead:
    cycle: int
    port: int
    row: int
    read: int
    expected: int
    previous: int = None  # what the port read in the cycle before
    written: int = None  # the word being written, in a read of the row being written

    @property
    def bits(self):
        return bin(self.read ^ self.expected).count("1")

    def __str__(self):
        line = (f"cycle {self.cycle}, port {self.port}, row {self.row}: read 0x{self.read:04x}, "
                f"expected 0x{self.expected:04x}")
        if self.previous is not None:
            line += f", previous 0x{self.previous:04x}"
        if self.written is not None:
            line += f", written 0x{self.written:04x}"
        return line + f", {self.bits} bits wrong (0x{self.read ^ self.expected:04x})"


def wrong_reads(table, cycles, expected, vdd, period=PERIOD_NS):
    """Every read of a judged cycle that differs from its word, by cycle and then port."""
    found = []
    for index, (cycle, words) in enumerate(zip(cycles, expected)):
        if not cycle.checked:
            continue
        when = (scenario.edge_ns(index, period) + scenario.settle_ns(period)) * 1e-9
        for port, (address, word) in enumerate(zip((cycle.ra0, cycle.ra1), words)):
            read = word_at(table, port, when, vdd)
            if read != word:
                written = cycle.wd if cycle.we and address == cycle.wa else None
                previous = expected[index - 1][port] if index else None
                found.append(WrongRead(index, port, address, read, word, previous, written))
    return found


def read_errors(table, cycles, expected, vdd, period=PERIOD_NS):
    """(bits read wrong, of which in reads of the row being written) over the judged cycles."""
    found = wrong_reads(table, cycles, expected, vdd, period)
    errors = sum(read.bits for read in found)
    same_address = sum(read.bits for read in found if read.written is not None)
    return errors, same_address


def clock_rise(table, index, vdd, period=PERIOD_NS):
    """Time of the CLK rise of cycle index, which must be the only one near its edge."""
    edge = scenario.edge_ns(index, period) * 1e-9
    rises = crossings(table["time"], column(table, "clk"), vdd / 2, edge - period * 0.2e-9, edge + period * 0.2e-9,
                      rising=True)
    if len(rises) != 1:
        raise ReadoutError(f"cycle {index}: {len(rises)} clock rises near {edge * 1e9:g} ns")
    return rises[0]


def rd_crossings(table, index, vdd, period=PERIOD_NS):
    """(CLK rise, [crossings of VDD/2 in that cycle for each RD bit of both ports])."""
    rise = clock_rise(table, index, vdd, period)
    stop = scenario.edge_ns(index + 1, period) * 1e-9
    return rise, [crossings(table["time"], column(table, name), vdd / 2, rise, stop)
                  for port in (0, 1) for name in rd_names(port)]


def access_ns(table, cycles, vdd, period=PERIOD_NS):
    """Worst time from the CLK rise to the last RD bit of either port passing VDD/2, over the timed cycles.

    None where an RD bit of a timed cycle never changes. Every bit of a timed cycle must change, so such a bit
    is also read wrong and counts in the errors."""
    worst = None
    for index, cycle in enumerate(cycles):
        if not cycle.timed:
            continue
        rise, found = rd_crossings(table, index, vdd, period)
        if not all(found):
            return None
        delay = (max(bit[-1] for bit in found) - rise) * 1e9
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise ReadoutError("no cycle is timed")
    return worst


def earliest_change_ns(table, cycles, vdd, period=PERIOD_NS):
    """Shortest time from a CLK rise to any RD bit passing VDD/2 in the same cycle, over the judged cycles."""
    earliest = None
    for index, cycle in enumerate(cycles):
        if not cycle.checked:
            continue
        rise, found = rd_crossings(table, index, vdd, period)
        for bit in found:
            if bit:
                delay = (bit[0] - rise) * 1e9
                earliest = delay if earliest is None else min(earliest, delay)
    if earliest is None:
        raise ReadoutError("no RD bit changes in a judged cycle")
    return earliest


def storage_node(cells, row, bit):
    """The waveform of a cell's q, named xcellN.q in the schematic column and xcellN_q in the extracted one."""
    for name in (f"xdut.xarray.xcol{bit}.xcell{row}_q", f"xdut.xarray.xcol{bit}.xcell{row}.q"):
        if name in cells:
            return cells[name]
    raise ReadoutError(f"cells has no storage node of row {row}, bit {bit}")


def flips(cells, cycles, vdd, period=PERIOD_NS):
    """Stored bits that change during a cycle in which their row is not written, from the end of the first cycle on."""
    time = cells["time"]
    states = []
    for index in range(len(cycles)):
        when = (scenario.edge_ns(index, period) + scenario.settle_ns(period)) * 1e-9
        states.append([[value_at(time, storage_node(cells, row, bit), when) > vdd / 2
                        for bit in range(BITS)] for row in range(WORDS)])
    count = 0
    for index in range(1, len(cycles)):
        written = cycles[index].wa if cycles[index].we else None
        count += sum(before != after for row in range(WORDS) if row != written
                     for before, after in zip(states[index - 1][row], states[index][row]))
    return count


def stimulus_text(stimulus):
    """The text of a stimulus include, which must exist."""
    path = Path(stimulus)
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    return path, path.read_text()


def start_seed(stimulus):
    """The seed of the start pattern that the stimulus include loaded."""
    path, text = stimulus_text(stimulus)
    found = re.match(r"\* start seed (\d+)\n", text)
    if not found:
        raise ReadoutError(f"{path} does not begin with its start seed")
    return int(found[1])


def period_ns(stimulus):
    """The clock period that the stimulus include was written for."""
    path, text = stimulus_text(stimulus)
    found = re.search(r"(?m)^\* period ([0-9.]+) ns$", text)
    if not found:
        raise ReadoutError(f"{path} gives no clock period")
    return float(found[1])


def cycle_count(stimulus):
    """The number of cycles that the stimulus include drives, None where it drives the whole sequence."""
    path, text = stimulus_text(stimulus)
    found = re.search(r"(?m)^\* cycles (.*)$", text)
    if not found:
        return None
    if not re.fullmatch(r"[1-9][0-9]*", found[1]):
        raise ReadoutError(f"{path} gives no cycle count in '{found[0]}'")
    return int(found[1])


def sequence(bench, count=None):
    """The cycles of a bench, or its first count cycles."""
    cycles = scenario.BENCHES[bench]()
    if count is None:
        return cycles
    if not 1 <= count <= len(cycles):
        raise ReadoutError(f"{bench} has {len(cycles)} cycles, not {count}")
    return cycles[:count]


def figures(bench, seed, folder, vdd, period=PERIOD_NS, count=None):
    cycles = sequence(bench, count)
    expected = scenario.expected_reads(cycles, scenario.start_pattern(seed))
    table = read_table(Path(folder) / "readout.txt")
    for name in ["clk"] + rd_names(0) + rd_names(1):
        column(table, name, "readout.txt")
    errors, same_address = read_errors(table, cycles, expected, vdd, period)
    found = {"errors": errors, "same_address_errors": same_address}
    if "access_ns" in FIGURES[bench]:
        found["access_ns"] = access_ns(table, cycles, vdd, period)
    if "flips" in FIGURES[bench]:
        found["flips"] = flips(read_table(Path(folder) / "cells.txt"), cycles, vdd, period)
    return {name: found[name] for name in FIGURES[bench] if found[name] is not None}


def wrong_report(bench, stimulus, folder, vdd):
    """The count of wrong reads and a line for each, in the order of the cycles."""
    seed, period, count = start_seed(stimulus), period_ns(stimulus), cycle_count(stimulus)
    cycles = sequence(bench, count)
    expected = scenario.expected_reads(cycles, scenario.start_pattern(seed))
    table = read_table(Path(folder) / "readout.txt")
    for name in ["clk"] + rd_names(0) + rd_names(1):
        column(table, name, "readout.txt")
    found = wrong_reads(table, cycles, expected, vdd, period)
    return [f"wrong_reads = {len(found)}"] + [str(read) for read in found]


def main(argv):
    try:
        if len(argv) == 5 and argv[0] == "earliest" and argv[1] in FIGURES:
            cycles = sequence(argv[1], cycle_count(argv[2]))
            found = {"earliest_change_ns": earliest_change_ns(read_table(Path(argv[3]) / "readout.txt"), cycles,
                                                              float(argv[4]), period_ns(argv[2]))}
        elif len(argv) == 5 and argv[0] == "wrong" and argv[1] in FIGURES:
            print("\n".join(wrong_report(argv[1], argv[2], argv[3], float(argv[4]))))
            return
        elif len(argv) == 4 and argv[0] in FIGURES:
            found = figures(argv[0], start_seed(argv[1]), argv[2], float(argv[3]), period_ns(argv[1]),
                            cycle_count(argv[1]))
        else:
            sys.exit(f"usage: python3 -m regfile.readout {{{','.join(FIGURES)}}} STIMULUS RUN_FOLDER VDD\n"
                     f"       python3 -m regfile.readout earliest {{{','.join(FIGURES)}}} STIMULUS RUN_FOLDER VDD\n"
                     f"       python3 -m regfile.readout wrong {{{','.join(FIGURES)}}} STIMULUS RUN_FOLDER VDD")
    except (ReadoutError, ValueError) as error:
        sys.exit(f"readout: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
