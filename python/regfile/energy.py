"""Energy a cycle of each block of the macro, from a copy of the power bench with one supply source a block.

usage: python3 -m regfile.energy split DECK COPY
       python3 -m regfile.energy table WAVES VDD PERIOD_NS BENCH_MW
"""

import fnmatch
import math
import re
import sys
from pathlib import Path

from . import scenario
from .readout import ReadoutError, read_table

# Each instance of the regfile subcircuit must match exactly one group.
GROUPS = [("control", "control", ["xcontrol"]),
          ("input_register", "input register", ["xregister"]),
          ("read_decoders", "read decoders", ["xrdecoder0", "xrdecoder1"]),
          ("write_decoder", "write decoder", ["xwdecoder"]),
          ("array", "array", ["xarray"]),
          ("write_drivers", "write drivers", ["xwrite*"]),
          ("read_senses", "read senses", ["xsense*"]),
          ("read_replicas", "read replicas", ["xrpre*", "xrwl*", "xreplica*"])]
SUBCIRCUIT = "regfile"
SUPPLY_PIN = "vpwr"
BENCH_SOURCE = "vsupply"
TRAN = f"tran 0.1n {scenario.edge_ns(len(scenario.power())):g}n 0 40p uic"
WAVES = "energy.txt"
WINDOW_NS = (scenario.edge_ns(2), scenario.edge_ns(len(scenario.power())))  # after the power-up cycles
KCL_TOLERANCE = 1e-3
BENCH_TOLERANCE = 0.01

# Node counts of the elements that can sit on the supply beside subcircuit instances
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "e": 4, "g": 4}


class EnergyError(Exception):
    pass


# NETLIST TEXT

def logical_lines(text):
    """[(first, last, words)] of a SPICE text, continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines()):
        stripped = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not found:
                raise EnergyError(f"line {number + 1}: a continuation with no line before it")
            first, _, words = found[-1]
            found[-1] = (first, number, words + stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            found.append((number, number, stripped.split()))
    return found


def subcircuit_span(lines, name=SUBCIRCUIT):
    """(index of the .subckt line, index of its .ends line) among the logical lines."""
    starts = [index for index, (_, _, words) in enumerate(lines)
              if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name]
    if len(starts) != 1:
        raise EnergyError(f"{len(starts)} definitions of the {name} subcircuit")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        keyword = lines[index][2][0].lower()
        if keyword == ".subckt":
            raise EnergyError(f"a subcircuit is defined inside {name}")
        if keyword == ".ends":
            return start, index
    raise EnergyError(f"the {name} subcircuit has no .ends")


def element_nodes(words):
    """Nodes of an element line, which follow its name. A subcircuit instance ends them with its cell's name."""
    name = words[0].lower()
    if name.startswith("x"):
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise EnergyError(f"{words[0]}: no nodes")
        return [word.lower() for word in words[1:plain[-1]]]
    count = NODES.get(name[0])
    if count is None or len(words) <= count:
        raise EnergyError(f"{words[0]}: an element whose nodes can't be read")
    return [word.lower() for word in words[1:count + 1]]


def pins(words):
    """Pins of a .subckt line, which end at its parameters."""
    found = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word)
    return found


def group_of(instance):
    matches = [group for group, _, patterns in GROUPS if any(fnmatch.fnmatch(instance, pattern) for pattern in patterns)]
    if len(matches) != 1:
        raise EnergyError(f"{instance} matches {len(matches)} groups")
    return matches[0]


def assign(lines, start, stop):
    """{logical line index: group} of every element of the subcircuit that sits on its supply.

    A subcircuit instance must have the supply as its last-but-one node and belong to one group. Any other
    element on the supply forms a group of its own, named after it."""
    assigned, failures = {}, []
    for index in range(start + 1, stop):
        words = lines[index][2]
        if words[0].startswith("."):
            continue
        instance = words[0].lower()
        try:
            nodes = element_nodes(words)
            if instance.startswith("x"):
                if len(nodes) < 2 or nodes[-2] != SUPPLY_PIN:
                    raise EnergyError(f"{instance}: the last-but-one node is {nodes[-2] if len(nodes) > 1 else None},"
                                      f" not {SUPPLY_PIN.upper()}")
                assigned[index] = group_of(instance)
            elif SUPPLY_PIN in nodes:
                if any(instance == group for group, _, _ in GROUPS):
                    raise EnergyError(f"{instance} has the name of a group")
                assigned[index] = instance
        except EnergyError as error:
            failures.append(str(error))
    if failures:
        raise EnergyError("no group for: " + "; ".join(failures))
    return assigned


def group_names(assigned):
    """Groups in table order, the named ones first and those of single elements after."""
    used = set(assigned.values())
    named = [group for group, _, _ in GROUPS if group in used]
    return named + sorted(used - set(named))


# SPLIT DECK

def split(deck):
    """(copy of the deck text with a supply node and zero-volt source for each group, groups in table order)."""
    physical = deck.splitlines()
    lines = logical_lines(deck)
    start, stop = subcircuit_span(lines)
    header = lines[start][2]
    ports = [word.lower() for word in pins(header)]
    if SUPPLY_PIN not in ports:
        raise EnergyError(f"{SUPPLY_PIN.upper()} is not a pin of {SUBCIRCUIT}")
    assigned = assign(lines, start, stop)
    groups = group_names(assigned)
    replaced = {}

    # GROUP PINS OF THE SUBCIRCUIT
    cut = 2 + len(ports)
    replaced[start] = " ".join(header[:cut] + [f"vpwr_{group}" for group in groups] + header[cut:])
    for index, group in assigned.items():
        words = lines[index][2]
        count = len(element_nodes(words))
        rewired = [f"vpwr_{group}" if word.lower() == SUPPLY_PIN else word for word in words[1:1 + count]]
        replaced[index] = " ".join(words[:1] + rewired + words[1 + count:])

    # ONE SOURCE A GROUP AT THE TOP
    # Each source has its group on its positive node, so that its current is negative while the group
    # draws from the supply, as the bench's own source is.
    tops = [index for index, (_, _, words) in enumerate(lines)
            if not start <= index <= stop and words[0].lower().startswith("x")
            and [word for word in words if "=" not in word][-1].lower() == SUBCIRCUIT]
    if len(tops) != 1:
        raise EnergyError(f"{len(tops)} instances of {SUBCIRCUIT} in the deck")
    top = lines[tops[0]][2]
    nodes = element_nodes(top)
    if len(nodes) != len(ports):
        raise EnergyError(f"{top[0]} has {len(nodes)} nodes for {len(ports)} pins")
    supply = nodes[ports.index(SUPPLY_PIN)]
    cell = 1 + len(nodes)
    replaced[tops[0]] = "\n".join([" ".join(top[:cell] + [f"{supply}_{group}" for group in groups] + top[cell:])]
                                  + [f"vblock_{group} {supply}_{group} {supply} 0" for group in groups])
    if not any([word.lower() for word in words[:3]] == [BENCH_SOURCE, supply, "0"] for _, _, words in lines):
        raise EnergyError(f"no {BENCH_SOURCE} from {supply} to ground")

    # SAVED CURRENTS
    trans = [index for index, (_, _, words) in enumerate(lines) if words[0].lower() == "tran"]
    if len(trans) != 1 or " ".join(lines[trans[0]][2]) != TRAN:
        raise EnergyError(f"the deck has no single '{TRAN}' line")
    currents = " ".join(f"i(vblock_{group})" for group in groups)
    replaced[trans[0]] = f"{TRAN}\nwrdata {WAVES} {currents} i({BENCH_SOURCE}) v({supply})"
    controls = [index for index, (_, _, words) in enumerate(lines) if words[0].lower() == ".control"]
    if len(controls) != 1:
        raise EnergyError("the deck has no single .control section")
    replaced[controls[0]] = f".save {currents} i({BENCH_SOURCE}) v({supply})\n.control"

    output, kept = [], 0
    for index, (first_line, last_line, _) in enumerate(lines):
        output += physical[kept:first_line]
        if index in replaced:
            output.append(replaced[index])
        else:
            output += physical[first_line:last_line + 1]
        kept = last_line + 1
    output += physical[kept:]
    copy = "\n".join(output) + "\n"
    check_split(copy)
    return copy, groups


def check_split(copy):
    """Nothing but the subcircuit's own pin may be left on the supply inside the copy."""
    lines = logical_lines(copy)
    start, stop = subcircuit_span(lines)
    for index in range(start + 1, stop):
        words = lines[index][2]
        if not words[0].startswith(".") and SUPPLY_PIN in element_nodes(words):
            raise EnergyError(f"{words[0]} is still on {SUPPLY_PIN.upper()} in the copy")


# ENERGY

def integral(time, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop, with the ends interpolated."""
    tolerance = 1e-15
    if len(time) < 2 or start < time[0] - tolerance or stop > time[-1] + tolerance or stop <= start:
        raise EnergyError(f"no samples over {start * 1e9:g} to {stop * 1e9:g} ns")
    start, stop = max(start, time[0]), min(stop, time[-1])

    def at(when):
        for index in range(1, len(time)):
            if time[index] >= when:
                span = time[index] - time[index - 1]
                share = (when - time[index - 1]) / span if span else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < stop]
    points.append((stop, at(stop)))
    return sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))


def energy_pj(table, column, vdd, period_ns, window_ns=WINDOW_NS):
    """Energy a cycle in pJ that the source of a current column delivers over the window, at VDD."""
    cycles = (window_ns[1] - window_ns[0]) / period_ns
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise EnergyError(f"the window of {window_ns[0]:g} to {window_ns[1]:g} ns is not whole cycles of"
                          f" {period_ns:g} ns")
    if column not in table:
        raise EnergyError(f"the waveforms have no {column}")
    charge = integral(table["time"], table[column], window_ns[0] * 1e-9, window_ns[1] * 1e-9)
    return -charge * vdd / round(cycles) * 1e12


def energies(table, groups, vdd, period_ns):
    """({group: pJ a cycle}, pJ a cycle of the copy's own supply source)."""
    found = {group: energy_pj(table, f"i(vblock_{group})", vdd, period_ns) for group in groups}
    return found, energy_pj(table, f"i({BENCH_SOURCE})", vdd, period_ns)


def report(found, supply, period_ns, bench_mw):
    """Lines of the table. It fails where the blocks don't add up to the copy's supply or to the bench's."""
    total = sum(found.values())
    if total <= 0:
        raise EnergyError(f"the blocks draw {total:.4g} pJ a cycle")
    labels = {group: label for group, label, _ in GROUPS}
    lines = [f"{'group':<16} {'pJ a cycle':>10} {'share':>7}"]
    lines += [f"{labels.get(group, group):<16} {energy:>10.3f} {energy / total * 100:>6.1f} %"
              for group, energy in found.items()]
    lines.append(f"{'total':<16} {total:>10.3f} {100:>6.1f} %")

    kcl = total / supply - 1
    bench = bench_mw * period_ns
    difference = total / bench - 1
    lines.append(f"supply source of the copy: {supply:.3f} pJ a cycle, blocks {kcl * 100:+.3f} %")
    lines.append(f"power bench: {bench_mw:.4g} mW, {bench:.3f} pJ a cycle, blocks {difference * 100:+.2f} %")
    if abs(kcl) > KCL_TOLERANCE:
        raise EnergyError("\n".join(lines) + "\nthe blocks do not carry the whole supply current of the copy")
    if abs(difference) > BENCH_TOLERANCE:
        raise EnergyError("\n".join(lines) + f"\nthe blocks differ from the power bench by more than"
                          f" {BENCH_TOLERANCE * 100:g} %")
    return lines


def table_groups(table):
    names = [name[len("i(vblock_"):-1] for name in table if name.startswith("i(vblock_") and name.endswith(")")]
    if not names:
        raise EnergyError("the waveforms have no block currents")
    order = [group for group, _, _ in GROUPS]
    return [name for name in order if name in names] + sorted(set(names) - set(order))


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise EnergyError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise EnergyError(f"{name} is {text}")
    return value


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "split":
            path = Path(argv[1])
            if not path.is_file():
                raise EnergyError(f"{path} is missing")
            copy, groups = split(path.read_text())
            Path(argv[2]).write_text(copy)
            print("groups: " + " ".join(groups))
        elif len(argv) == 5 and argv[0] == "table":
            table = read_table(argv[1])
            groups = table_groups(table)
            vdd, period, bench_mw = (number(text, name) for text, name in zip(argv[2:], ("VDD", "period", "bench")))
            found, supply = energies(table, groups, vdd, period)
            print("\n".join(report(found, supply, period, bench_mw)))
        else:
            sys.exit("usage: python3 -m regfile.energy split DECK COPY\n"
                     "       python3 -m regfile.energy table WAVES VDD PERIOD_NS BENCH_MW")
    except (EnergyError, ReadoutError) as error:
        sys.exit(f"energy: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
