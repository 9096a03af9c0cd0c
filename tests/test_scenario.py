import dataclasses
import re
from pathlib import Path

import pytest

from regfile import scenario
from regfile.scenario import FULL, WORDS

ROOT = Path(__file__).resolve().parents[1]
SEEDS = [1, 2, 3]


def double_writes(cycles):
    """Indices of second writes to the row written in the cycle before, with another word, read on both ports."""
    return [index for index in range(1, len(cycles))
            if cycles[index].we and cycles[index - 1].we and cycles[index].wa == cycles[index - 1].wa
            and cycles[index].wd != cycles[index - 1].wd and cycles[index].ra0 == cycles[index].ra1 == cycles[index].wa]


def same_address_reads(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.we and cycle.wa in (cycle.ra0, cycle.ra1)]


def unread_writes(cycles):
    """Writes whose row is not read on either port in the next cycle, or that end the sequence."""
    return [index for index, cycle in enumerate(cycles) if cycle.we
            and (index + 1 == len(cycles) or cycle.wa not in (cycles[index + 1].ra0, cycles[index + 1].ra1))]


def unwritten_reads(cycles):
    """Judged reads of rows that no earlier cycle of the sequence has written."""
    written, found = set(), []
    for index, cycle in enumerate(cycles):
        if cycle.checked:
            found += [(index, row) for row in (cycle.ra0, cycle.ra1) if row not in written]
        if cycle.we:
            written.add(cycle.wa)
    return found


def caught_idle_writes(cycles):
    """Cycles without a write that would change a later judged read if they wrote their WA and WD."""
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    found = []
    for index, cycle in enumerate(cycles):
        if not cycle.we:
            writing = cycles[:index] + [dataclasses.replace(cycle, we=1)] + cycles[index + 1:]
            changed = scenario.expected_reads(writing, scenario.start_pattern(1))
            later = range(index + 1, len(cycles))
            if any(cycles[other].checked and changed[other] != expected[other] for other in later):
                found.append(index)
    return found


def idle_runs(cycles):
    """Lengths of the runs of consecutive cycles without a write."""
    runs = "".join("W" if cycle.we else "-" for cycle in cycles)
    return [len(run) for run in re.findall("-+", runs)]


# PROPERTY HELPERS

def test_helpers_find_what_they_look_for():
    cycles = [scenario.Cycle(1, 3, 0x0001, 0, 0, checked=False),
              scenario.Cycle(1, 3, 0x0002, 3, 3),
              scenario.Cycle(1, 4, 0x0003, 3, 4),
              scenario.Cycle(0, 3, 0x0000, 7, 3),
              scenario.Cycle(0, 0, 0, 3, 3)]
    assert double_writes(cycles) == [1]
    assert same_address_reads(cycles) == [1, 2]
    assert unread_writes(cycles) == [2]
    assert unwritten_reads(cycles) == [(2, 4), (3, 7)]
    assert idle_runs(cycles) == [2]
    assert caught_idle_writes(cycles) == [3]


def test_helpers_reject_a_repeated_word_and_a_one_port_read():
    same_word = [scenario.Cycle(1, 3, 0x0001, 0, 0), scenario.Cycle(1, 3, 0x0001, 3, 3)]
    one_port = [scenario.Cycle(1, 3, 0x0001, 0, 0), scenario.Cycle(1, 3, 0x0002, 3, 5)]
    assert double_writes(same_word) == double_writes(one_port) == []


# CYCLE BENCH

def test_cycle_keeps_its_length_and_the_deck_stops_after_it():
    cycles = scenario.cycle()
    assert len(cycles) == 10
    deck = (ROOT / "benches" / "cycle.sp").read_text()
    stops = re.findall(r"(?m)^ *tran 0\.1n ([0-9.]+)n 0 [24]0p uic$", deck)
    assert len(stops) == 2 and all(float(stop) == scenario.edge_ns(len(cycles)) for stop in stops)


def test_checkerboard_deck_stops_after_its_cycles():
    deck = (ROOT / "benches" / "checkerboard.sp").read_text()
    stops = re.findall(r"(?m)^tran 0\.1n ([0-9.]+)n 0 40p uic$", deck)
    assert len(stops) == 1 and float(stops[0]) == scenario.edge_ns(len(scenario.checkerboard()))


def test_cycle_judges_every_cycle_but_the_first():
    assert [cycle.checked for cycle in scenario.cycle()] == [False] + [True] * 9


def test_cycle_writes_and_reads_back_all_0_all_1_and_checkerboard_words():
    cycles = scenario.cycle()
    written = {cycle.wd for cycle in cycles if cycle.we}
    read = {word for cycle, words in zip(cycles, scenario.expected_reads(cycles, scenario.start_pattern(1)))
            if cycle.checked for word in words}
    for word in (0x0000, FULL, 0x5555, 0xAAAA):
        assert word in written and word in read


def test_cycle_writes_one_row_twice_in_a_row_while_both_ports_read_it():
    assert double_writes(scenario.cycle())


def test_cycle_reads_the_row_being_written():
    assert same_address_reads(scenario.cycle())


def test_cycle_reads_every_write_in_the_next_cycle():
    assert unread_writes(scenario.cycle()) == []


def test_cycle_closes_with_two_cycles_without_a_write():
    cycles = scenario.cycle()
    assert not cycles[-1].we and not cycles[-2].we and cycles[-3].we


def test_cycle_would_read_a_write_in_a_cycle_without_one():
    assert caught_idle_writes(scenario.cycle())


def test_cycle_reads_only_rows_that_it_has_written():
    assert unwritten_reads(scenario.cycle()) == []


@pytest.mark.parametrize("seed", SEEDS)
def test_every_rd_bit_changes_in_a_timed_cycle(seed):
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(seed))
    timed = [index for index, cycle in enumerate(cycles) if cycle.timed]
    assert len(timed) >= 4
    for index in timed:
        assert cycles[index].checked and cycles[index - 1].checked
        for port in (0, 1):
            assert expected[index][port] ^ expected[index - 1][port] == FULL, (index, port)


def test_timed_cycles_hold_writes_and_cycles_without_one():
    cycles = scenario.cycle()
    assert any(cycle.timed and cycle.we for cycle in cycles)
    assert any(cycle.timed and not cycle.we for cycle in cycles)
    assert any(cycle.timed and cycle.we and cycle.wa in (cycle.ra0, cycle.ra1) for cycle in cycles)


# PERIOD SEQUENCE

def test_period_is_long_enough_and_judges_every_cycle_but_the_first():
    cycles = scenario.period()
    assert len(cycles) >= 30
    assert [cycle.checked for cycle in cycles] == [False] + [True] * (len(cycles) - 1)


def test_period_holds_single_and_paired_cycles_without_a_write():
    runs = idle_runs(scenario.period())
    assert 1 in runs and 2 in runs
    assert not scenario.period()[-1].we


def test_period_would_read_writes_in_cycles_without_one():
    assert len(caught_idle_writes(scenario.period())) >= 3


def test_period_writes_one_row_twice_in_a_row_while_both_ports_read_it():
    assert len(double_writes(scenario.period())) >= 2


def test_period_writes_every_row_and_reads_each_write_in_the_next_cycle():
    cycles = scenario.period()
    assert {cycle.wa for cycle in cycles if cycle.we} == set(range(WORDS))
    assert unread_writes(cycles) == []


def test_period_reads_the_row_being_written_on_both_ports():
    cycles = scenario.period()
    found = same_address_reads(cycles)
    assert len(found) >= 4
    assert any(cycles[index].ra0 == cycles[index].wa != cycles[index].ra1 for index in found)
    assert any(cycles[index].ra1 == cycles[index].wa != cycles[index].ra0 for index in found)


def test_period_reads_only_rows_that_it_has_written():
    assert unwritten_reads(scenario.period()) == []


def test_period_is_seeded():
    assert scenario.period() == scenario.period(1)
    assert scenario.period(2) != scenario.period(1)


@pytest.mark.parametrize("seed", range(2, 12))
def test_period_places_its_cases_at_any_seed(seed):
    cycles = scenario.period(seed)
    assert len(cycles) == len(scenario.PERIOD_PLAN)
    assert {cycle.wa for cycle in cycles if cycle.we} == set(range(WORDS))
    assert unread_writes(cycles) == [] and unwritten_reads(cycles) == []
    assert len(double_writes(cycles)) == scenario.PERIOD_PLAN.count("D")
