import io
import re

import pytest

from regfile import scenario, stimulus


def include(bench="period", period=5.0, count=None):
    stream = io.StringIO()
    stimulus.write(bench, 1, stream, period, count)
    return stream.getvalue()


def last_pwl_time_ns(text):
    times = [float(time) for line in text.splitlines() if line.startswith("vwe ")
             for time in re.findall(r"([0-9.]+)n", line)]
    return max(times)


def test_the_header_gives_seed_period_and_cycles():
    text = include(period=4.5)
    assert text.startswith(f"* start seed 1\n* period 4.5 ns\n* cycles {len(scenario.period())}\n")
    assert f"* stop at {scenario.edge_ns(len(scenario.period()), 4.5):g} ns" in text


def test_a_shortened_include_stops_after_its_cycles():
    text = include(period=4.0, count=8)
    assert "\n* cycles 8\n" in text
    assert f"\n* stop at {scenario.edge_ns(8, 4.0):g} ns\n" in text
    assert last_pwl_time_ns(text) < scenario.edge_ns(8, 4.0)
    assert include(count=len(scenario.period())) == include()


@pytest.mark.parametrize("count", [0, len(scenario.period()) + 1])
def test_a_count_outside_the_sequence_fails(count):
    with pytest.raises(ValueError):
        include(count=count)


@pytest.mark.parametrize("arguments", [["period", "1", "OUT", "5.0", "eight"], ["period", "1", "OUT", "-1"],
                                       ["period", "1", "OUT", "5.0", "99"], ["nobench", "1", "OUT"]])
def test_the_command_fails_on_bad_arguments_and_writes_nothing(tmp_path, arguments):
    out = tmp_path / "stimulus.inc"
    with pytest.raises(SystemExit) as stop:
        stimulus.main([str(out) if argument == "OUT" else argument for argument in arguments])
    assert stop.value.code != 0
    assert not out.exists()


def test_the_command_writes_a_shortened_include(tmp_path):
    out = tmp_path / "stimulus.inc"
    stimulus.main(["period", "1", str(out), "5.0", "8"])
    assert out.read_text() == include(count=8)


@pytest.mark.parametrize("period", [5.0, 3.0])
def test_the_first_levels_come_after_the_supply_ramp_and_before_the_first_edge(period):
    for line in include("cycle", period).splitlines():
        if not line.startswith("v") or " pwl(" not in line or line.startswith("vsupply "):
            continue
        times = [float(time) for time in re.findall(r"([0-9.]+)n", line)]
        assert times == sorted(set(times))
        assert all(time >= scenario.RAMP_NS for time in times)
        assert all(time <= scenario.FIRST_EDGE_NS - 0.5 for time in times if time < scenario.FIRST_EDGE_NS)
