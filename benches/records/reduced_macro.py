"""Figures, CPU times and differences of the runs that reduced_macro.sh leaves in OUT.

usage: PYTHONPATH=python python3 benches/records/reduced_macro.py OUT
"""

import re
import sys
from pathlib import Path

from regfile import readout

STIMULI = Path("build/stimulus")
TOLERANCE = 0.01
COUNTS = ("errors", "same_address_errors")

# (title, first run, second run)
PAIRS = [("cycle tt", "cycle_tt", "cycle_tt_kit"),
         ("power tt", "power_tt", "power_tt_kit"),
         ("cycle tt, copies run side by side", "cycle_tt_same", "cycle_tt_kit")]
LABELS = ("input stage", "kit cell")


class RunError(Exception):
    pass


def text_of(path):
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path.read_text()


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


def side(out, name):
    """(figures, CPU seconds, time points) of a signoff run or a copy."""
    signoff = (out / name / "deck").exists()
    folder = out / name / "deck" if signoff else out / name
    cpu = cpu_of(out / f"{name}.cpu") if signoff else cpu_of(folder / "cpu.txt")
    return figures(name.split("_")[0], folder), cpu, points(folder / "run.log")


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
    if len(argv) != 1:
        sys.exit("usage: python3 benches/records/reduced_macro.py OUT")
    out = Path(argv[0])
    status, failures = 0, []
    for title, run, copy in PAIRS:
        try:
            first, second = side(out, run), side(out, copy)
        except (RunError, readout.ReadoutError) as error:
            print(f"{title}: no comparison, {error}")
            failures.append(title)
            status = 1
            continue
        text, holds = compare(first[0], second[0])
        change = (second[1] / first[1] - 1) * 100
        print(f"{title}: {LABELS[0]} / {LABELS[1]}: {text}; CPU {first[1]:.0f} / {second[1]:.0f} s"
              f" ({change:+.1f} %), time points {first[2]} / {second[2]}; {'holds' if holds else 'does not hold'}")
        if not holds:
            failures.append(title)
            status = 1
    try:
        if side(out, "cycle_tt_same")[0] != side(out, "cycle_tt")[0]:
            print("the unchanged copy of the cycle bench gives other figures than the bench")
            status = 1
    except (RunError, readout.ReadoutError) as error:
        print(f"the unchanged copy of the cycle bench can't be compared, {error}")
        status = 1
    print("not holding: " + ("; ".join(failures) if failures else "none"))
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
