"""Judge the control bench's runs at one clock period against the control's rows.

usage: python3 -m regfile.period judge CONFIG RUNS...
"""

import math
import re
import sys
import tomllib
from pathlib import Path

BENCH = "control"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PeriodError(Exception):
    pass


def rows(config):
    """[(row, figure, low, high)] of every row on the control bench, from a signoff configuration."""
    try:
        spec = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PeriodError(f"{config}: {error}") from error
    found = []
    for row in spec.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != BENCH:
            continue
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise PeriodError(f"{config}: row {row.get('name')} has no bound")
        found.append((row["name"], figure, low, high))
    if not found:
        raise PeriodError(f"{config}: no row on the {BENCH} bench")
    return found


def figure(log_text, name, where):
    """The one value that a run printed for a figure."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if len(values) != 1:
        raise PeriodError(f"{where}: {len(values)} values of {name}")
    if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
        raise PeriodError(f"{where}: {name} = {values[0]} is not a number")
    return float(values[0])


def judge(row_list, logs):
    """[(row, figure, worst, met)] over the runs of one period, worst taken on the side of each bound."""
    if not logs:
        raise PeriodError("no runs to judge")
    texts = {}
    for log in logs:
        try:
            texts[log] = Path(log).read_text()
        except OSError as error:
            raise PeriodError(f"{log}: {error}") from error
    verdicts = []
    for row, name, low, high in row_list:
        values = [figure(text, name, log) for log, text in texts.items()]
        if low is not None:
            worst = min(values)
            met = worst >= low
            if high is not None and max(values) > high:
                worst, met = max(values), False
        else:
            worst = max(values)
            met = worst <= high
        verdicts.append((row, name, worst, met))
    return verdicts


def main(arguments):
    if len(arguments) < 3 or arguments[0] != "judge":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        verdicts = judge(rows(arguments[1]), arguments[2:])
    except PeriodError as error:
        print(f"period: {error}", file=sys.stderr)
        return 1
    failed = [row for row, _, _, met in verdicts if not met]
    for row, name, worst, met in verdicts:
        print(f"{row} {name}={worst:.6g} {'met' if met else 'missed'}")
    print("fails: " + " ".join(failed) if failed else "works")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
