"""The pin-timing sweep (python/regfile/pin_timing.py) on an ideal flop whose setup and hold are known.

The ideal flop takes the new level at the normal clock-to-Q when its data crosses mid-rail at least its
setup before the clock pin's crossing, keeps the old level when the data crosses at least its hold after
it, and takes the new level half a nanosecond late in between. The pins lag the sources by a few
picoseconds, so a figure taken at the sources instead of the pins is off by more than the tolerance.
Setup and hold differ by pin and by edge, so a swapped edge, a swapped sign or a group that takes the
wrong pins all give other numbers.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_timing"
sys.path.insert(0, str(ROOT / "python"))

from regfile import pin_timing  # noqa: E402
from regfile.pin_timing import PinTimingError  # noqa: E402

VDD = 1.0
CLOCK_DELAY = 3e-12
DATA_DELAY = 7e-12
CK_DELAY = 0.05e-9
REGISTER_DELAY = 0.12e-9
CLOCK_TO_Q = {True: 0.25e-9, False: 0.2e-9}  # Q rising, Q falling
LATE = 0.5e-9
Q_RAMP = 20e-12
RESOLUTION = 2 * pin_timing.BRACKET / 2 ** pin_timing.STEPS

# KNOWN FLOP
# ns, rising and falling data: setup, hold
DEFAULT = {"setup_rise": 0.150, "setup_fall": 0.080, "hold_rise": 0.030, "hold_fall": -0.040}
SPECIAL = {"we": {"hold_fall": 0.090}, "wa3": {"setup_fall": 0.160}, "wd7": {"setup_fall": 0.210},
           "wd15": {"hold_fall": 0.070}, "ra0_0": {"setup_rise": 0.170}, "ra1_3": {"hold_rise": 0.120}}
EXPECTED = {"WE": ((0.150, "WE rise"), (0.090, "WE fall")),
            "WA[3:0]": ((0.160, "WA3 fall"), (0.030, "rise")),
            "WD[15:0]": ((0.210, "WD7 fall"), (0.070, "WD15 fall")),
            "RA0[3:0]": ((0.170, "RA0_0 rise"), (0.030, "rise")),
            "RA1[3:0]": ((0.150, "rise"), (0.120, "RA1_3 rise"))}


def flop_limits(pin, changes=None):
    limits = {**DEFAULT, **SPECIAL.get(pin, {}), **(changes or {}).get(pin, {})}
    return {name: value * 1e-9 for name, value in limits.items()}


def clock_points(delay):
    points = [(0.0, 0.0)]
    for index in range(pin_timing.TESTS[-1].edge + 2):
        rise = pin_timing.clock_edge(index) + delay
        fall = rise + pin_timing.PERIOD / 2
        points += [(rise - pin_timing.RAMP / 2, 0.0), (rise + pin_timing.RAMP / 2, VDD),
                   (fall - pin_timing.RAMP / 2, VDD), (fall + pin_timing.RAMP / 2, 0.0)]
    return points


def flop_output(data, limits):
    """Corners of Q for data corners (pin times) from data_points."""
    changes = [((start + end) / 2, after > before) for (start, before), (end, after) in zip(data, data[1:])
               if after != before]
    points, level = [(0.0, 0.0)], 0.0
    for index in range(pin_timing.TESTS[-1].edge + 1):
        clock = pin_timing.clock_edge(index) + CLOCK_DELAY
        near = [(when, rising) for when, rising in changes if abs(when - clock) < 1.5e-9]
        late = 0.0
        if near:
            when, rising = near[0]
            old, new = (0.0, VDD) if rising else (VDD, 0.0)
            edge = "rise" if rising else "fall"
            if when <= clock - limits[f"setup_{edge}"]:
                target = new
            elif when >= clock + limits[f"hold_{edge}"]:
                target = old
            else:
                target, late = new, LATE
        else:
            target = VDD if sum(rising * 2 - 1 for when, rising in changes if when < clock) > 0 else 0.0
        when_q = clock + CLOCK_TO_Q[target > level] + late
        if target != level:
            points += [(when_q - Q_RAMP / 2, level), (when_q + Q_RAMP / 2, target)]
            level = target
    return points


def ideal_register(changes=None, calls=None):
    """A simulate() for sweep() that builds the waveform table of ideal flops."""
    def simulate(label, offsets):
        if calls is not None:
            calls.append(label)
        waves = {"clk": clock_points(CLOCK_DELAY), "ck": clock_points(CLOCK_DELAY + CK_DELAY),
                 "xregister.clock": clock_points(CLOCK_DELAY + REGISTER_DELAY)}
        for pin, output in zip(pin_timing.PINS, pin_timing.OUTPUTS):
            data = [(when + DATA_DELAY if when else 0.0, volts) for when, volts in
                    pin_timing.data_points(offsets[pin], VDD)]
            waves[pin] = data
            waves[output] = flop_output(data, flop_limits(pin, changes))
        grid = {when for points in waves.values() for when, _ in points}
        grid |= set(numpy.arange(0.0, pin_timing.STOP, 50e-12))
        times = numpy.array(sorted(grid | {pin_timing.STOP}))
        table = {"time": list(times)}
        for name, points in waves.items():
            corners = numpy.array(points)
            table[name] = list(numpy.interp(times, corners[:, 0], corners[:, 1]))
        return table
    return simulate


@pytest.fixture(scope="module")
def swept():
    calls = []
    found, figures = pin_timing.sweep(ideal_register(calls=calls), VDD, report=lambda line: None)
    return found, figures, calls


# KNOWN ANSWERS
def test_every_pin_and_edge_lands_on_its_own_limit(swept):
    found, _, _ = swept
    for pin in pin_timing.PINS:
        limits = flop_limits(pin)
        for name, figure in found[pin].items():
            assert limits[name] - 1e-15 <= figure <= limits[name] + RESOLUTION, (pin, name)


def test_group_rows_give_the_worst_pin_and_edge(swept):
    found, _, _ = swept
    for group, (setup, setup_by), (hold, hold_by) in pin_timing.group_rows(found):
        (setup_ns, setup_pin), (hold_ns, hold_pin) = EXPECTED[group]
        assert setup * 1e9 == pytest.approx(setup_ns, abs=RESOLUTION * 1e9)
        assert hold * 1e9 == pytest.approx(hold_ns, abs=RESOLUTION * 1e9)
        # a bare edge where identical pins tie
        assert setup_by.endswith(setup_pin) and hold_by.endswith(hold_pin)


def test_groups_cover_the_bank_in_order():
    assert [pin for _, pins in pin_timing.GROUPS for pin in pins] == pin_timing.PINS
    assert len(pin_timing.PINS) == 29 and pin_timing.PINS[0] == "we" and pin_timing.PINS[-1] == "ra1_3"
    for group, pins in pin_timing.GROUPS:
        width = int(group.split("[")[1].split(":")[0]) + 1 if "[" in group else 1
        assert len(pins) == width and all(pin.startswith(group.split("[")[0].lower()) for pin in pins)
    for pin, output in (("we", "we_q"), ("wa3", "wa_q3"), ("wd15", "wd_q15"), ("ra0_2", "ra0_q2")):
        assert pin_timing.OUTPUTS[pin_timing.PINS.index(pin)] == output


def test_steps_are_counted_not_timed(swept):
    _, _, calls = swept
    assert calls == ["bracket_pass", "bracket_fail"] + [f"step_{n:02d}" for n in range(1, pin_timing.STEPS + 1)]
    assert RESOLUTION <= 5e-12


def test_clock_figures_come_from_the_pins(swept):
    _, figures, _ = swept
    assert figures["clk_to_q_rise"] == pytest.approx(CLOCK_TO_Q[True], abs=0.2e-12)
    assert figures["clk_to_q_fall"] == pytest.approx(CLOCK_TO_Q[False], abs=0.2e-12)
    assert figures["flop_clock_to_q_fall"] == pytest.approx(CLOCK_TO_Q[False] - REGISTER_DELAY, abs=0.2e-12)
    assert figures["insertion_ck"] == pytest.approx(CK_DELAY, abs=0.2e-12)
    assert figures["insertion_register_clock"] == pytest.approx(REGISTER_DELAY, abs=0.2e-12)


def test_source_edges_follow_the_offsets():
    offsets = {"setup_rise": 0.2e-9, "setup_fall": -0.1e-9, "hold_rise": 0.3e-9, "hold_fall": -0.05e-9}
    points = pin_timing.data_points(offsets, VDD)
    middles = [(start + end) / 2 for (start, _), (end, _) in zip(points, points[1:]) if end - start < 1e-9]
    edge = pin_timing.clock_edge
    tests = {test.name: test.edge for test in pin_timing.TESTS}
    expected = {"setup_rise": edge(tests["setup_rise"]) - 0.2e-9, "setup_fall": edge(tests["setup_fall"]) + 0.1e-9,
                "hold_rise": edge(tests["hold_rise"]) + 0.3e-9, "hold_fall": edge(tests["hold_fall"]) - 0.05e-9}
    assert middles == pytest.approx([expected[test.name] for test in pin_timing.TESTS], abs=1e-15)
    assert [volts for _, volts in points[2::2]] == [VDD, 0.0, VDD, 0.0]


@pytest.mark.parametrize("corner, words", [
    ("ss", ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", ".temp 125", ".param vdd=1.08"]),
    ("ff", ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", ".temp -40", ".param vdd=1.32"]),
    ("ss_-40", ["mos_ss", "dio_ss", "res_wcs", "cap_wcs", "hbt_wcs", ".temp -40", ".param vdd=1.08"]),
    ("sf", ["mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp -40", ".param vdd=1.08"]),
])
def test_deck_names_its_corner_and_caps_its_step(corner, words):
    offsets = {pin: {test.name: 0.0 for test in pin_timing.TESTS} for pin in pin_timing.PINS}
    text = pin_timing.deck_text(corner, offsets, 10e-12, "title")
    for word in words + ["set num_threads=1", "0 10p\n", "vwd15 wd15_source"]:
        assert word in text
    assert text.startswith("title\n")


# FAILURES
def test_limit_outside_the_bracket_fails():
    changes = {"wa2": {"setup_rise": 1.5}}
    with pytest.raises(PinTimingError, match="bracket.*wa2 setup_rise"):
        pin_timing.sweep(ideal_register(changes), VDD, report=lambda line: None)


def test_stuck_output_fails_at_a_plain_edge():
    simulate = ideal_register()

    def stuck(label, offsets):
        table = simulate(label, offsets)
        table["wd_q3"] = [0.0] * len(table["time"])
        return table
    with pytest.raises(PinTimingError, match="wd_q3"):
        pin_timing.sweep(stuck, VDD, report=lambda line: None)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("empty.txt", "holds no data"),
    ("garbled.txt", "wd7 is '0.0.5', not a number"),
    ("missing_output.txt", "has no wd_q7"),
    ("stops_early.txt", "stops at 10 ns"),
])
def test_bad_table_fails(name, words):
    with pytest.raises(PinTimingError, match=words.replace("(", r"\(").replace(".", r"\.")):
        pin_timing.read_table(CASES / name)


def run(tmp_path, *args, **environment):
    return subprocess.run([sys.executable, "-m", "regfile.pin_timing", str(tmp_path / "runs"),
                           str(tmp_path / "table.txt"), *args], capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin", **environment})


def test_missing_ngspice_fails_without_a_table(tmp_path):
    done = run(tmp_path, "--corners", "ff", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert done.returncode == 1
    assert "ngspice is not on the PATH" in done.stderr
    assert not (tmp_path / "table.txt").exists()


def test_missing_kit_fails_without_a_table(tmp_path):
    done = run(tmp_path, "--corners", "ss", PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode == 1
    assert ".spiceinit is missing" in done.stderr
    assert not (tmp_path / "table.txt").exists()


def test_too_few_steps_are_refused(tmp_path):
    done = run(tmp_path, "--steps", "8")
    assert done.returncode == 2
    assert "over 5 ps" in done.stderr
