"""Setup and hold of every input at the macro's pins, by bisection on the input register with its clock path.

usage: python3 -m regfile.pin_timing OUT TABLE [--corners ss ss_-40 sf ff] [--cap PS] [--steps N]
"""

import argparse
import bisect
import math
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CIRCUIT = ROOT / "benches" / "records" / "pin_timing.inc"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


class PinTimingError(Exception):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    extremes: str  # res, cap and hbt section
    diode: str  # the kit has no skewed diode corner


# ss at -40 C and sf test whether the register's slow cold clock path sets hold. It does not:
# hold is worst at ss and 125 C.
CORNERS = {"ss": Corner("ss", 1.08, 125, "wcs", "ss"),
           "ss_-40": Corner("ss", 1.08, -40, "wcs", "ss"),
           "sf": Corner("sf", 1.08, -40, "typ", "tt"),
           "ff": Corner("ff", 1.32, -40, "bcs", "ff")}

# PINS AND REGISTER OUTPUTS, in the register's bit order
PINS = ["we", *(f"wa{n}" for n in range(4)), *(f"wd{n}" for n in range(16)),
        *(f"ra0_{n}" for n in range(4)), *(f"ra1_{n}" for n in range(4))]
OUTPUTS = ["we_q", *(f"wa_q{n}" for n in range(4)), *(f"wd_q{n}" for n in range(16)),
           *(f"ra0_q{n}" for n in range(4)), *(f"ra1_q{n}" for n in range(4))]
GROUPS = (("WE", PINS[0:1]), ("WA[3:0]", PINS[1:5]), ("WD[15:0]", PINS[5:21]),
          ("RA0[3:0]", PINS[21:25]), ("RA1[3:0]", PINS[25:29]))
CLOCKS = ("clk", "ck", "xregister.clock")

# SCHEDULE
# Clock edges every PERIOD from FIRST_EDGE (50 % of the source). A setup test must start from Q at
# the old level, so each follows a plain edge with settled data. A hold test is judged only on
# what Q does after its own edge, so the second one follows the first directly. In the run with
# the widest margins Q rises at edge 2 and falls at edge 3 with settled data, which gives the
# nominal clock-to-Q that the setup tests are held to.
PERIOD = 5e-9
FIRST_EDGE = 1.05e-9
RAMP = 100e-12
WINDOW = 2.4e-9  # judged from each CLK edge until just before CLK falls
BRACKET = 1.2e-9
STEPS = 11
CAP = 10e-12
PUSH_OUT = 1.1
SETTLED = 0.1  # of the supply
RUN_SECONDS = 3600


@dataclass(frozen=True)
class Test:
    name: str
    kind: str
    rising: bool
    edge: int


TESTS = (Test("hold_rise", "hold", True, 1), Test("hold_fall", "hold", False, 2),
         Test("setup_rise", "setup", True, 4), Test("setup_fall", "setup", False, 6))
PLAIN_EDGES = ((0, 0), (3, 0), (5, 1))  # edge, level of Q after it
NOMINAL_EDGES = {True: 2, False: 3}  # Q rising, Q falling
STOP = FIRST_EDGE + max(test.edge for test in TESTS) * PERIOD + WINDOW + 0.1e-9


def clock_edge(index):
    return FIRST_EDGE + index * PERIOD


def data_edges(offsets):
    """Times at which the data source crosses 50 %, for {test name: offset}. Positive offsets are
    early data for setup and late data for hold, so a large offset always passes."""
    times = []
    for test in TESTS:
        offset = offsets[test.name]
        if not abs(offset) <= BRACKET:
            raise PinTimingError(f"{test.name} offset {offset * 1e9:g} ns is outside the bracket")
        edge = clock_edge(test.edge)
        times.append(edge - offset if test.kind == "setup" else edge + offset)
    return times


def data_points(offsets, vdd):
    """(time, volts) corners of a data source: low, then alternately rising and falling at the test edges."""
    points, level = [(0.0, 0.0)], 0.0
    for test, when in zip(TESTS, data_edges(offsets)):
        if test.rising != (level == 0.0):
            raise PinTimingError(f"{test.name} does not start from the level that the test before left")
        new = vdd if test.rising else 0.0
        points += [(when - RAMP / 2, level), (when + RAMP / 2, new)]
        level = new
    return points


# DECK
def deck_text(corner, offsets_by_pin, cap, title):
    c = CORNERS[corner]
    lines = [title,
             f".lib cornerMOSlv.lib mos_{c.process}",
             f".lib cornerMOShv.lib mos_{c.process}",
             f".lib cornerRES.lib res_{c.extremes}",
             f".lib cornerCAP.lib cap_{c.extremes}",
             f".lib cornerHBT.lib hbt_{c.extremes}",
             f".lib cornerDIO.lib dio_{c.diode}",
             f".temp {c.temp:g}",
             f".param vdd={c.vdd:g}",
             ".option method=gear reltol=1e-4",
             f".include {CIRCUIT}",
             "",
             "* SOURCES",
             f"vclk clk_source 0 pulse(0 {{vdd}} {(FIRST_EDGE - RAMP / 2) * 1e9:g}n {RAMP * 1e9:g}n "
             f"{RAMP * 1e9:g}n {(PERIOD / 2 - RAMP) * 1e9:g}n {PERIOD * 1e9:g}n)"]
    for pin in PINS:
        points = " ".join(f"{when * 1e12:.3f}p {volts:g}" for when, volts in data_points(offsets_by_pin[pin], c.vdd))
        lines.append(f"v{pin} {pin}_source 0 pwl({points})")
    saved = " ".join(f"v({name})" for name in (*CLOCKS, *PINS, *OUTPUTS))
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"save {saved}",
              f"tran {cap * 1e12:g}p {STOP * 1e9:g}n 0 {cap * 1e12:g}p",
              f"wrdata waveforms.txt {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    folder = Path(folder)
    table = folder / "waveforms.txt"
    table.unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise PinTimingError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise PinTimingError(f"ngspice ran over {RUN_SECONDS} s in {folder}") from None
    if done.returncode != 0:
        raise PinTimingError(f"ngspice exited {done.returncode} in {folder}, see run.log")
    return read_table(table)


# WAVEFORMS
def read_table(path):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PinTimingError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PinTimingError(f"{path} holds no data")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    if len(set(names)) != len(names):
        raise PinTimingError(f"{path} names a column twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise PinTimingError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise PinTimingError(f"{path}, line {number}: {name} is {word!r}, not a number") from None
            if not math.isfinite(value):
                raise PinTimingError(f"{path}, line {number}: {name} is {word}")
            columns[name].append(value)
    time_column = columns.get("time")
    if not time_column or any(later <= earlier for earlier, later in zip(time_column, time_column[1:])):
        raise PinTimingError(f"{path} has no strictly rising time column")
    missing = [name for name in (*CLOCKS, *PINS, *OUTPUTS) if name not in columns]
    if missing:
        raise PinTimingError(f"{path} has no {', '.join(missing)}")
    if time_column[-1] < STOP * 0.999:
        raise PinTimingError(f"{path} stops at {time_column[-1] * 1e9:g} ns, before {STOP * 1e9:g} ns")
    return columns


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise PinTimingError(f"no sample at {when * 1e9:g} ns")
    index = bisect.bisect_right(times, when)
    if index == len(times):
        return values[-1]
    low, high = index - 1, index
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, start, stop):
    """(time, rising) of every pass through level in [start, stop]."""
    found = []
    first = max(bisect.bisect_left(times, start), 1)
    for index in range(first, len(times)):
        if times[index - 1] > stop:
            break
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            when = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= when <= stop:
                found.append((when, after > before))
    return found


def one_crossing(table, name, level, start, stop, rising):
    found = [when for when, up in crossings(table["time"], table[name], level, start, stop) if up == rising]
    if len(found) != 1:
        edge = "rising" if rising else "falling"
        raise PinTimingError(f"{name} has {len(found)} {edge} crossings between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns, not 1")
    return found[0]


# JUDGE
def clock_at_pin(table, vdd, index):
    edge = clock_edge(index)
    return one_crossing(table, "clk", vdd / 2, edge - PERIOD / 4, edge + PERIOD / 4, True)


def check_plain_edges(table, vdd):
    times = table["time"]
    for index, level in PLAIN_EDGES:
        judged = clock_at_pin(table, vdd, index) + WINDOW
        for output in OUTPUTS:
            volts = value_at(times, table[output], judged)
            if abs(volts - level * vdd) > SETTLED * vdd:
                raise PinTimingError(f"{output} is at {volts:.3f} V after plain clock edge {index}, where its data "
                                     f"had settled at {level * vdd:g} V")


def clock_to_q(table, vdd, output, rising, clock="clk"):
    """Time from the clock's rise to the output's crossing at the nominal edge, in the run with the widest margins."""
    edge = NOMINAL_EDGES[rising]
    start = one_crossing(table, clock, vdd / 2, clock_edge(edge) - PERIOD / 4, clock_edge(edge) + PERIOD / 4, True)
    found = crossings(table["time"], table[output], vdd / 2, start, start + WINDOW)
    if [up for _, up in found] != [rising]:
        raise PinTimingError(f"{output} does not {'rise' if rising else 'fall'} once at clock edge {edge} in the "
                             "run with the widest margins")
    return found[0][0] - start


def judge(table, vdd, nominal):
    """{pin: {test name: (passed, offset at the pins)}} of one run. nominal holds each pin's clock-to-Q
    {rising: seconds}, from the run with the widest margins.

    A setup test passes when Q is past mid-rail toward the new level at 10 % over its nominal clock-to-Q,
    stays there and settles within 10 % of the rail. A hold test passes when Q never crosses mid-rail
    toward the new level after the edge and settles at the old one."""
    check_plain_edges(table, vdd)
    times, mid = table["time"], vdd / 2
    outcome = {}
    for pin, output in zip(PINS, OUTPUTS):
        outcome[pin] = {}
        for test in TESTS:
            clock = clock_at_pin(table, vdd, test.edge)
            data = one_crossing(table, pin, mid, clock - BRACKET - PERIOD / 10, clock + BRACKET + PERIOD / 10,
                                test.rising)
            judged = clock + WINDOW
            final = value_at(times, table[output], judged)
            if test.kind == "setup":
                offset = clock - data
                new = vdd if test.rising else 0.0
                limit = clock + PUSH_OUT * nominal[pin][test.rising]
                crossed = (value_at(times, table[output], limit) > mid) == test.rising
                stays = not crossings(times, table[output], mid, limit, judged)
                passed = crossed and stays and abs(final - new) <= SETTLED * vdd
            else:
                offset = data - clock
                old = 0.0 if test.rising else vdd
                toward_new = [when for when, up in crossings(times, table[output], mid, clock, judged)
                              if up == test.rising]
                passed = not toward_new and abs(final - old) <= SETTLED * vdd
            outcome[pin][test.name] = (passed, offset)
    return outcome


# SWEEP
def sweep(simulate, vdd, steps=STEPS, report=print):
    """Bisects every pin and test at once. simulate(label, {pin: {test name: offset}}) returns one run's table.
    Returns ({pin: {test name: offset at the pins}}, by-products)."""
    good = {pin: {test.name: BRACKET for test in TESTS} for pin in PINS}
    bad = {pin: {test.name: -BRACKET for test in TESTS} for pin in PINS}
    total = len(PINS) * len(TESTS)

    # BRACKET
    widest = simulate("bracket_pass", good)
    nominal = {pin: {rising: clock_to_q(widest, vdd, output, rising) for rising in (True, False)}
               for pin, output in zip(PINS, OUTPUTS)}
    found = {}
    for label, offsets, expected in (("bracket_pass", good, True), ("bracket_fail", bad, False)):
        table = widest if expected else simulate(label, offsets)
        outcome = judge(table, vdd, nominal)
        wrong = [f"{pin} {name}" for pin in PINS for name, (passed, _) in outcome[pin].items() if passed != expected]
        if wrong:
            what = "fail" if expected else "pass"
            raise PinTimingError(f"{len(wrong)} tests {what} at the {label.split('_')[1]}ing end of the bracket "
                                 f"(+-{BRACKET * 1e9:g} ns): {', '.join(wrong[:6])}")
        if expected:
            found = {pin: {name: offset for name, (_, offset) in outcome[pin].items()} for pin in PINS}
        report(f"{label}: {sum(passed for pin in PINS for passed, _ in outcome[pin].values())} of {total} pass")
    byproducts = clock_byproducts(widest, vdd)

    # BISECTION
    for step in range(steps):
        middle = {pin: {name: (good[pin][name] + bad[pin][name]) / 2 for name in good[pin]} for pin in PINS}
        outcome = judge(simulate(f"step_{step + 1:02d}", middle), vdd, nominal)
        for pin in PINS:
            for name, (passed, offset) in outcome[pin].items():
                if passed:
                    good[pin][name] = middle[pin][name]
                    found[pin][name] = offset
                else:
                    bad[pin][name] = middle[pin][name]
        passes = sum(passed for pin in PINS for passed, _ in outcome[pin].values())
        report(f"step {step + 1} of {steps}: {passes} of {total} pass, window {(BRACKET * 2) / 2 ** (step + 1) * 1e12:.2f} ps")
    return found, byproducts


def clock_byproducts(table, vdd):
    """Worst clock-to-Q over the flops from the run with the widest margins, from the CLK pin and from the
    register's own clock, and the clock's insertion delays."""
    figures = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        figures[f"clk_to_q_{edge}"] = max(clock_to_q(table, vdd, output, rising) for output in OUTPUTS)
        figures[f"flop_clock_to_q_{edge}"] = max(clock_to_q(table, vdd, output, rising, "xregister.clock")
                                                 for output in OUTPUTS)
    clock = clock_at_pin(table, vdd, NOMINAL_EDGES[True])
    for name in ("ck", "xregister.clock"):
        later = one_crossing(table, name, vdd / 2, clock, clock + PERIOD / 4, True)
        figures[f"insertion_{name.replace('xregister.', 'register_')}"] = later - clock
    return figures


# TABLE
def group_rows(found):
    rows = []
    for group, pins in GROUPS:
        row = [group]
        for kind in ("setup", "hold"):
            worst = max(((found[pin][test.name], pin, test) for pin in pins for test in TESTS if test.kind == kind),
                        key=lambda item: item[0])
            row.append((worst[0], f"{worst[1].upper()} {'rise' if worst[2].rising else 'fall'}"))
        rows.append(row)
    return rows


def table_text(results, cap, steps, seconds):
    lines = ["Setup and hold at the macro's pins, from CLK's 50 % crossing to the input's, worst of a rising and",
             "a falling input. Positive setup is data before CLK, positive hold is data after CLK.",
             f"Bisection over +-{BRACKET * 1e9:g} ns in {steps} steps ({BRACKET * 2 / 2 ** steps * 1e12:.2f} ps), "
             f"time step cap {cap * 1e12:g} ps, {seconds / 60:.1f} min.",
             "",
             f"{'group':<10} {'corner':<7} {'setup_ns':>9}  {'worst':<11} {'hold_ns':>8}  {'worst':<11}"]
    for corner, (found, _) in results.items():
        for group, (setup, setup_by), (hold, hold_by) in group_rows(found):
            lines.append(f"{group:<10} {corner:<7} {setup * 1e9:9.4f}  {setup_by:<11} {hold * 1e9:8.4f}  {hold_by:<11}")
    lines += ["", f"{'corner':<7} {'clk_to_q_rise_ns':>17} {'clk_to_q_fall_ns':>17} {'flop_ck_to_q_rise_ns':>21} "
              f"{'flop_ck_to_q_fall_ns':>21} {'clk_to_ck_ns':>13} {'clk_to_register_clock_ns':>25}"]
    for corner, (_, figures) in results.items():
        lines.append(f"{corner:<7} {figures['clk_to_q_rise'] * 1e9:17.4f} {figures['clk_to_q_fall'] * 1e9:17.4f} "
                     f"{figures['flop_clock_to_q_rise'] * 1e9:21.4f} {figures['flop_clock_to_q_fall'] * 1e9:21.4f} "
                     f"{figures['insertion_ck'] * 1e9:13.4f} {figures['insertion_register_clock'] * 1e9:25.4f}")
    return "\n".join(lines) + "\n"


def detail_text(corner, found):
    lines = [f"{corner}: {'pin':<7} " + " ".join(f"{test.name + '_ns':>14}" for test in TESTS)]
    for pin in PINS:
        lines.append(f"{corner}: {pin:<7} " + " ".join(f"{found[pin][test.name] * 1e9:14.4f}" for test in TESTS))
    return "\n".join(lines)


# COMMAND
def corner_sweep(corner, folder, cap, steps, report, failed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise PinTimingError(f"{SPICEINIT} is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    def simulate(label, offsets):
        if failed is not None and failed.is_set():
            raise PinTimingError(f"{corner} stopped before {label}, since another corner failed")
        started = time.monotonic()
        table = run_ngspice(folder, deck_text(corner, offsets, cap, f"pin timing at {corner}, {label}"))
        report(f"{corner}: {label} ran in {time.monotonic() - started:.0f} s")
        return table

    try:
        return sweep(simulate, CORNERS[corner].vdd, steps, lambda line: report(f"{corner}: {line}"))
    except PinTimingError:
        if failed is not None:
            failed.set()
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regfile.pin_timing")
    parser.add_argument("out", help="folder for the runs, one below it for each corner")
    parser.add_argument("table", help="file for the table, written only when every corner has finished")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=sorted(CORNERS))
    parser.add_argument("--cap", type=float, default=CAP * 1e12, help="time step cap in ps")
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    if args.steps < 1 or not args.cap > 0:
        parser.error("--steps and --cap must be positive")
    if BRACKET * 2 / 2 ** args.steps > 5e-12:
        parser.error(f"{args.steps} steps leave a window over 5 ps")
    table_path = Path(args.table)
    table_path.unlink(missing_ok=True)
    lock = threading.Lock()
    failed = threading.Event()

    def report(line):
        with lock:
            print(line, flush=True)

    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
            jobs = {corner: pool.submit(corner_sweep, corner, Path(args.out) / corner, args.cap * 1e-12, args.steps,
                                        report, failed) for corner in args.corners}
            results = {corner: job.result() for corner, job in jobs.items()}
    except PinTimingError as error:
        print(f"regfile.pin_timing: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    for corner, (found, _) in results.items():
        print(detail_text(corner, found))
    text = table_text(results, args.cap * 1e-12, args.steps, seconds)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
