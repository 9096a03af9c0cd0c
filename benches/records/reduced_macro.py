"""Figures, CPU times and differences of the runs that reduced_macro.sh leaves in OUT.

usage: PYTHONPATH=python python3 benches/records/reduced_macro.py OUT all|loads
"""

import re
import sys
from pathlib import Path

from regfile import readout

STIMULI = Path("build/stimulus")
TOLERANCE = 0.01
COUNTS = ("errors", "same_address_errors")

# (group, title, first run, second run, labels), with each run's step cap where no labels are given
PAIRS = [("loads", "cycle tt", "cycle_tt", "cycle_tt_kit", ("input stage", "kit cell")),
         ("loads", "power tt", "power_tt", "power_tt_kit", ("input stage", "kit cell")),
         ("loads", "cycle tt, copies run side by side", "cycle_tt_same", "cycle_tt_kit", ("input stage", "kit cell")),
         ("step", "cycle tt", "cycle_tt", "cycle_tt_step", None),
         ("step", "power tt", "power_tt", "power_tt_step", None),
         ("step", "cycle ss 0.95 V -40 C", "cycle_ss_0v95", "cycle_ss_0v95_step", None)]


class RunError(Exception):
    pass


def text_of(path):
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path.read_text()


def step_cap(deck):
    found = re.findall(r"(?m)^tran \S+ \S+ 0 (\S+) uic$", text_of(deck))
    if len(found) != 1:
        raise RunError(f"{deck} has no single capped transient")
    return found[0]


def cpu_of(path):
    """User and system seconds from a file that /usr/bin/time wrote with '%U %S'."""
    return sum(float(word) for word in text_of(path).split()[-2:])


def points(log):
    found = re.findall(r"No\. of Data Rows : (\d+)", text_of(log))
    if len(found) != 1:
        raise RunError(f"{log} gives no single count of time points")
    return int(found[0])


def figures(bench, folder):
    """Figures of a cycle or power run in its folder, at the supply that its deck gives."""
    vdd = re.findall(r"(?m)^\.param vdd=(\S+)$", text_of(folder / "run.sp"))
    if not vdd:
        raise RunError(f"{folder / 'run.sp'} gives no supply")
    stimulus = STIMULI / f"{bench}.inc"
    found = readout.figures(bench, readout.start_seed(stimulus), folder, float(vdd[-1]), readout.period_ns(stimulus),
                            readout.cycle_count(stimulus))
    if bench == "power":
        values = re.findall(r"(?m)^supply_mw = (\S+)$", text_of(folder / "run.log"))
        if len(values) != 1:
            raise RunError(f"{folder / 'run.log'} gives no single supply_mw")
        found["supply_mw"] = float(values[0])
    return found


def side(out, name, label):
    """(label, figures, CPU seconds, time points) of a signoff run or a copy."""
    signoff = (out / name / "deck").exists()
    folder = out / name / "deck" if signoff else out / name
    cpu = cpu_of(out / f"{name}.cpu") if signoff else cpu_of(folder / "cpu.txt")
    return label or step_cap(folder / "run.sp"), figures(name.split("_")[0], folder), cpu, points(folder / "run.log")


def compare(first, second):
    """(differences as text, whether all hold): values within 1 % and counts equal."""
    words, holds = [], True
    for name in sorted(first.keys() | second.keys()):
        one, other = first.get(name), second.get(name)
        if name in COUNTS or one is None or other is None:
            same = one == other
            words.append(f"{name} {one} / {other}")
        else:
            change = other / one - 1
            same = abs(change) < TOLERANCE
            words.append(f"{name} {one:.5g} / {other:.5g} ({change * 100:+.2f} %)")
        holds = holds and same
    return ", ".join(words), holds


def main(argv):
    if len(argv) != 2 or argv[1] not in ("all", "loads"):
        sys.exit("usage: python3 benches/records/reduced_macro.py OUT all|loads")
    out = Path(argv[0])
    status, failures = 0, []
    for group, title, run, copy, labels in PAIRS:
        if argv[1] == "loads" and group != "loads":
            continue
        try:
            first = side(out, run, labels and labels[0])
            second = side(out, copy, labels and labels[1])
        except (RunError, readout.ReadoutError) as error:
            print(f"{group}, {title}: no comparison, {error}")
            failures.append(f"{group}, {title}")
            status = 1
            continue
        text, holds = compare(first[1], second[1])
        change = (second[2] / first[2] - 1) * 100
        print(f"{group}, {title}: {first[0]} / {second[0]}: {text}; CPU {first[2]:.0f} / {second[2]:.0f} s"
              f" ({change:+.1f} %), time points {first[3]} / {second[3]}; {'holds' if holds else 'does not hold'}")
        if not holds:
            failures.append(f"{group}, {title}")
            if group == "loads":
                status = 1
    try:
        if side(out, "cycle_tt_same", None)[1] != side(out, "cycle_tt", None)[1]:
            print("the unchanged copy of the cycle bench gives other figures than the bench")
            status = 1
    except (RunError, readout.ReadoutError) as error:
        print(f"the unchanged copy of the cycle bench can't be compared, {error}")
        status = 1
    print("not holding: " + ("; ".join(failures) if failures else "none"))
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
