from pathlib import Path

import pytest

from regfile import energy, scenario
from regfile.readout import ReadoutError, read_table

CASES = Path(__file__).parent / "cases" / "energy"
VDD = 1.2
PERIOD_NS = 5.0


def case(name):
    return (CASES / name).read_text()


def words_of(text, name):
    """Words of the logical line of an element, continuations joined."""
    found = [words for _, _, words in energy.logical_lines(text) if words[0].lower() == name]
    assert len(found) == 1
    return found[0]


# GROUPS

def test_every_instance_falls_in_its_group():
    lines = energy.logical_lines(case("small.sp"))
    start, stop = energy.subcircuit_span(lines)
    found = {lines[index][2][0]: group for index, group in energy.assign(lines, start, stop).items()}
    assert found == {"xcontrol": "control", "xregister": "input_register", "xwdecoder": "write_decoder",
                     "xrdecoder0": "read_decoders", "xrdecoder1": "read_decoders", "xarray": "array",
                     "xwrite0": "write_drivers", "xsense0_0": "read_senses", "xsense1_0": "read_senses",
                     "xrpre0": "read_replicas", "xrwl0": "read_replicas", "xreplica0": "read_replicas",
                     "xrpre1": "read_replicas", "xrwl1": "read_replicas", "xreplica1": "read_replicas",
                     "cdecap": "cdecap"}


def test_an_instance_of_no_group_fails_by_name():
    with pytest.raises(energy.EnergyError, match="xbist"):
        energy.split(case("unknown_block.sp"))


def test_a_supply_pin_out_of_place_fails_by_name():
    with pytest.raises(energy.EnergyError, match="xwrite0"):
        energy.split(case("supply_pin_moved.sp"))


def test_an_element_on_the_supply_that_cannot_be_read_fails_by_name():
    text = case("small.sp").replace("cdecap VPWR VSS 100f", "qclamp VPWR VSS VSS npn")
    with pytest.raises(energy.EnergyError, match="qclamp"):
        energy.split(text)


def test_a_missing_subcircuit_fails():
    with pytest.raises(energy.EnergyError):
        energy.split(case("small.sp").replace("regfile", "macro"))


# SPLIT DECK

def test_each_group_gets_its_own_node_and_source():
    copy, groups = energy.split(case("small.sp"))
    assert groups == ["control", "input_register", "read_decoders", "write_decoder", "array", "write_drivers",
                      "read_senses", "read_replicas", "cdecap"]
    assert words_of(copy, "xcontrol")[-3:] == ["vpwr_control", "VSS", "control"]
    assert words_of(copy, "xrpre1")[1:3] == ["vpwr_read_replicas", "vpwr_read_replicas"]
    assert words_of(copy, "cdecap")[1:3] == ["vpwr_cdecap", "VSS"]
    assert words_of(copy, "cwden")[1:3] == ["WDEN", "VSS"]
    assert words_of(copy, ".subckt")[-len(groups):] == [f"vpwr_{group}" for group in groups]
    assert words_of(copy, "xdut")[-len(groups) - 1:] == [f"supply_{group}" for group in groups] + ["regfile"]
    for group in groups:
        assert words_of(copy, f"vblock_{group}") == [f"vblock_{group}", f"supply_{group}", "supply", "0"]
    assert "wrdata energy.txt i(vblock_control)" in copy
    assert words_of(copy, "tran") == "tran 0.1n 52n 0 40p uic".split()


def test_the_copy_leaves_nothing_on_the_supply():
    copy, _ = energy.split(case("small.sp"))
    energy.check_split(copy)
    with pytest.raises(energy.EnergyError, match="xarray"):
        energy.check_split(copy.replace("WBLB0 vpwr_array VSS array", "WBLB0 VPWR VSS array"))


def test_the_transient_and_window_follow_the_power_sequence():
    deck = (Path(__file__).parent.parent / "benches" / "power.sp").read_text()
    assert energy.TRAN in deck.splitlines()
    assert f"from={energy.WINDOW_NS[0]:g}n to={energy.WINDOW_NS[1]:g}n" in deck
    assert energy.WINDOW_NS == (scenario.edge_ns(2), scenario.edge_ns(len(scenario.power())))


def test_a_deck_with_another_step_cap_fails():
    with pytest.raises(energy.EnergyError, match="tran"):
        energy.split(case("small.sp").replace("tran 0.1n 52n 0 40p uic", "tran 0.1n 52n 0 20p uic"))


# ENERGY

def pulses(area_pc, base_ns=0.2, start_ns=scenario.FIRST_EDGE_NS, cycles=10):
    """Time and current of one triangular pulse a cycle drawn from the supply, each of the given charge."""
    height = -2 * area_pc * 1e-12 / (base_ns * 1e-9)
    time, current = [0.0], [0.0]
    for index in range(cycles):
        edge = (start_ns + index * PERIOD_NS + 0.5) * 1e-9
        time += [edge, edge + base_ns / 2 * 1e-9, edge + base_ns * 1e-9]
        current += [0.0, height, 0.0]
    time.append(scenario.edge_ns(cycles) * 1e-9)
    current.append(0.0)
    return time, current


def test_integral_of_a_pwl_current():
    time, current = pulses(0.2)
    start, stop = (when * 1e-9 for when in energy.WINDOW_NS)
    assert energy.integral(time, current, start, stop) == pytest.approx(-8 * 0.2e-12, rel=1e-9)


def test_integral_interpolates_the_window_ends():
    time, current = [0.0, 12.5e-9, 53.5e-9], [-1e-3, -1e-3, -1e-3]
    assert energy.integral(time, current, 13e-9, 53e-9) == pytest.approx(-40e-12, rel=1e-12)
    ramp = [0.0, 10e-9, 60e-9], [0.0, 0.0, -5e-3]
    assert energy.integral(*ramp, 13e-9, 53e-9) == pytest.approx(-(0.3e-3 + 4.3e-3) / 2 * 40e-9, rel=1e-9)


def test_energy_a_cycle_known_answer():
    time, current = pulses(0.2)
    table = {"time": time, "i(vblock_control)": current}
    # 0.2 pC a cycle at 1.2 V
    assert energy.energy_pj(table, "i(vblock_control)", VDD, PERIOD_NS) == pytest.approx(0.24, rel=1e-9)


def test_a_current_returned_to_the_supply_counts_negative():
    time, current = pulses(0.2)
    table = {"time": time, "i(vblock_control)": [-value for value in current]}
    assert energy.energy_pj(table, "i(vblock_control)", VDD, PERIOD_NS) == pytest.approx(-0.24, rel=1e-9)


def test_a_window_of_broken_cycles_fails():
    time, current = pulses(0.2)
    with pytest.raises(energy.EnergyError):
        energy.energy_pj({"time": time, "i(vblock_control)": current}, "i(vblock_control)", VDD, 3.0)


def test_energies_of_the_groups_and_the_supply():
    time, small = pulses(0.1)
    _, large = pulses(0.3)
    table = {"time": time, "i(vblock_control)": small, "i(vblock_array)": large,
             "i(vsupply)": [a + b for a, b in zip(small, large)]}
    found, supply = energy.energies(table, ["control", "array"], VDD, PERIOD_NS)
    assert found == pytest.approx({"control": 0.12, "array": 0.36}, rel=1e-9)
    assert supply == pytest.approx(0.48, rel=1e-9)


def test_a_missing_current_fails():
    time, current = pulses(0.2)
    with pytest.raises(energy.EnergyError, match="vblock_array"):
        energy.energies({"time": time, "i(vblock_control)": current, "i(vsupply)": current},
                        ["control", "array"], VDD, PERIOD_NS)


@pytest.mark.parametrize("name", ["garbled.txt", "stops_early.txt"])
def test_garbled_or_short_waveforms_fail(name):
    with pytest.raises((ReadoutError, energy.EnergyError)):
        table = read_table(CASES / name)
        energy.energies(table, energy.table_groups(table), VDD, PERIOD_NS)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(ReadoutError):
        read_table(tmp_path / "energy.txt")


# TABLE

def test_the_table_gives_each_share():
    lines = energy.report({"control": 0.9, "array": 0.1}, 1.0, PERIOD_NS, 0.2)
    assert lines[1].split() == ["control", "0.900", "90.0", "%"]
    assert lines[2].split() == ["array", "0.100", "10.0", "%"]
    assert lines[3].split() == ["total", "1.000", "100.0", "%"]


@pytest.mark.parametrize("bench_mw", [0.1, 0.4, 0.2 * 1.015, 0.2 / 1.015])
def test_blocks_off_the_bench_by_more_than_a_percent_fail(bench_mw):
    with pytest.raises(energy.EnergyError, match="power bench"):
        energy.report({"control": 0.9, "array": 0.1}, 1.0, PERIOD_NS, bench_mw)


@pytest.mark.parametrize("bench_mw", [0.2 * 1.009, 0.2 / 1.009])
def test_blocks_within_a_percent_of_the_bench_pass(bench_mw):
    assert energy.report({"control": 0.9, "array": 0.1}, 1.0, PERIOD_NS, bench_mw)[-1].startswith("power bench")


def test_blocks_that_miss_part_of_the_supply_fail():
    with pytest.raises(energy.EnergyError, match="whole supply"):
        energy.report({"control": 0.9, "array": 0.1}, 1.1, PERIOD_NS, 0.2)


def test_a_table_of_negative_energy_fails():
    with pytest.raises(energy.EnergyError):
        energy.report({"control": -0.9, "array": -0.1}, -1.0, PERIOD_NS, 0.2)
