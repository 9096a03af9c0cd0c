import shutil
from pathlib import Path

import pytest

from regfile import readout, scenario, stimulus
from regfile.scenario import BITS, FULL, PERIOD_NS, WORDS

VDD = 1.2
CASES = Path(__file__).parent / "cases" / "readout"
RAMP_NS = 0.05


def waveforms(cycles, words, delays):
    """readout.txt columns: clock rising at each edge, every RD bit ramping to its word delays[k] ns after edge k."""
    times = [0.0]
    for index in range(len(cycles)):
        edge = scenario.edge_ns(index)
        times += [edge - 0.05, edge + 0.05, edge + PERIOD_NS / 2 - 0.05, edge + PERIOD_NS / 2 + 0.05,
                  edge + delays[index] - RAMP_NS, edge + delays[index] + RAMP_NS]
    times = sorted(set(times + [scenario.edge_ns(len(cycles))]))

    def clock(time):
        if time < scenario.FIRST_EDGE_NS - 0.05:
            return 0.0
        phase = (time - scenario.FIRST_EDGE_NS + 0.05) % PERIOD_NS
        return VDD * min(phase / 0.1, 1.0) if phase < PERIOD_NS / 2 else VDD * max(1 - (phase - PERIOD_NS / 2) / 0.1, 0.0)

    def level(port, bit, time):
        value = 0.0
        for index, pair in enumerate(words):
            switch = scenario.edge_ns(index) + delays[index]
            target = VDD * ((pair[port] >> bit) & 1)
            if time >= switch + RAMP_NS:
                value = target
            elif time > switch - RAMP_NS:
                share = (time - switch + RAMP_NS) / (2 * RAMP_NS)
                value = value + share * (target - value)
                break
            else:
                break
        return value

    table = {"time": [time * 1e-9 for time in times], "clk": [clock(time) for time in times]}
    for port in (0, 1):
        for bit in range(BITS):
            table[f"rd{port}_{bit}"] = [level(port, bit, time) for time in times]
    return table


def save(table, path, names=None):
    names = names or list(table)
    rows = [" ".join(f"v({name})" if name != "time" else name for name in names)]
    rows += [" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(table["time"]))]
    Path(path).write_text("\n".join(rows) + "\n")


def cycle_run(tmp_path, delays=None, words=None):
    cycles = scenario.cycle()
    words = words or scenario.expected_reads(cycles, scenario.start_pattern(1))
    save(waveforms(cycles, words, delays or [2.0] * len(cycles)), tmp_path / "readout.txt")
    return readout.figures("cycle", 1, tmp_path, VDD)


# ACCESS TIME

def test_access_known_answer(tmp_path):
    assert cycle_run(tmp_path)["access_ns"] == pytest.approx(2.0, abs=0.02)


def test_access_takes_the_slowest_cycle_in_either_order(tmp_path):
    timed = [index for index, cycle in enumerate(scenario.cycle()) if cycle.timed]
    early, late = [2.0] * len(scenario.cycle()), [2.0] * len(scenario.cycle())
    early[timed[0]], late[timed[-1]] = 2.9, 2.9
    assert cycle_run(tmp_path, early)["access_ns"] == pytest.approx(2.9, abs=0.02)
    assert cycle_run(tmp_path, late)["access_ns"] == pytest.approx(2.9, abs=0.02)


@pytest.mark.parametrize("port", [0, 1])
def test_read_that_never_arrives_counts_as_errors_and_leaves_access_out(tmp_path, port):
    cycles = scenario.cycle()
    words = scenario.expected_reads(cycles, scenario.start_pattern(1))
    timed = [index for index, cycle in enumerate(cycles) if cycle.timed][-1]
    stuck = list(words[timed])
    stuck[port] ^= 0x0011
    words[timed] = tuple(stuck)
    figures = cycle_run(tmp_path, words=words)
    assert "access_ns" not in figures
    assert figures["errors"] == 2


# READ ERRORS

def test_errors_count_wrong_bits_of_judged_cycles(tmp_path):
    cycles = scenario.cycle()
    words = scenario.expected_reads(cycles, scenario.start_pattern(1))
    words[0] = (words[0][0] ^ 0xFF, words[0][1])  # power-up cycle, not judged
    words[5] = (words[5][0], words[5][1] ^ 0x0003)
    figures = cycle_run(tmp_path, words=words)
    assert (figures["errors"], figures["same_address_errors"]) == (2, 0)


def test_same_address_read_must_return_the_old_word(tmp_path):
    cycles = scenario.cycle()
    words = scenario.expected_reads(cycles, scenario.start_pattern(1))
    index = next(index for index, cycle in enumerate(cycles) if cycle.we and cycle.ra0 == cycle.wa)
    expected = list(words)
    words[index] = (cycles[index].wd, words[index][1])
    errors, same_address = readout.read_errors(waveforms(cycles, words, [2.0] * len(cycles)), cycles, expected, VDD)
    wrong = bin(cycles[index].wd ^ expected[index][0]).count("1")
    assert same_address == errors == wrong > 0


# FLIPS

def cell_table(cycles, flipped=None, separator=".", start=None):
    """cells.txt columns holding the written words, with one bit changed at the end of a chosen cycle."""
    memory = list(start or scenario.start_pattern(1))
    times, states = [0.0], [list(memory)]
    for index, cycle in enumerate(cycles):
        if cycle.we:
            memory[cycle.wa] = cycle.wd
        if flipped and flipped[0] == index:
            memory[flipped[1]] ^= 1 << flipped[2]
        times.append(scenario.edge_ns(index) + 4.0)
        states.append(list(memory))
    times.append(scenario.edge_ns(len(cycles)))
    states.append(list(memory))
    table = {"time": [time * 1e-9 for time in times]}
    for row in range(WORDS):
        for bit in range(BITS):
            table[f"xdut.xarray.xcol{bit}.xcell{row}{separator}q"] = [VDD * ((state[row] >> bit) & 1) for state in states]
    return table


def test_flips_count_changes_in_rows_not_written():
    cycles = scenario.checkerboard()
    assert readout.flips(cell_table(cycles), cycles, VDD) == 0
    unwritten = (cycles[5].wa + 3) % WORDS
    assert readout.flips(cell_table(cycles, (5, unwritten, 7)), cycles, VDD) == 1
    assert readout.flips(cell_table(cycles, (5, cycles[5].wa, 7)), cycles, VDD) == 0


def test_flips_read_the_extracted_column_names():
    cycles = scenario.checkerboard()
    unwritten = (cycles[9].wa + 5) % WORDS
    assert readout.flips(cell_table(cycles, (9, unwritten, 2), separator="_"), cycles, VDD) == 1


def test_flips_fail_without_storage_nodes():
    cycles = scenario.checkerboard()
    table = cell_table(cycles)
    del table["xdut.xarray.xcol3.xcell4.q"]
    with pytest.raises(readout.ReadoutError, match="row 4, bit 3"):
        readout.flips(table, cycles, VDD)


# GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(readout.ReadoutError, match="missing"):
        readout.figures("cycle", 1, tmp_path, VDD)


@pytest.mark.parametrize("case", ["not_a_number.txt", "short_row.txt", "no_clock.txt", "empty.txt"])
def test_garbled_file_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "readout.txt")
    with pytest.raises(readout.ReadoutError):
        readout.figures("cycle", 1, tmp_path, VDD)


def test_command_exits_nonzero_on_a_garbled_file(tmp_path):
    shutil.copy(CASES / "not_a_number.txt", tmp_path / "readout.txt")
    (tmp_path / "cycle.inc").write_text("* start seed 1\n")
    with pytest.raises(SystemExit) as stop:
        readout.main(["cycle", str(tmp_path / "cycle.inc"), str(tmp_path), "1.2"])
    assert stop.value.code != 0


def test_start_seed_is_read_from_the_stimulus(tmp_path):
    (tmp_path / "good.inc").write_text("* start seed 3\n\n* SUPPLY RAMP AND CLOCK\n")
    (tmp_path / "bad.inc").write_text("* SUPPLY RAMP AND CLOCK\n")
    assert readout.start_seed(tmp_path / "good.inc") == 3
    with pytest.raises(readout.ReadoutError):
        readout.start_seed(tmp_path / "bad.inc")
    with pytest.raises(readout.ReadoutError):
        readout.start_seed(tmp_path / "absent.inc")


def test_repeated_time_column_is_read_once(tmp_path):
    (tmp_path / "cells.txt").write_text("time a time\n0 1 0\n1e-9 0 1e-9\n")
    table = readout.read_table(tmp_path / "cells.txt")
    assert table["time"] == [0.0, 1e-9] and table["a"] == [1.0, 0.0]


# CHECKERBOARD

def test_checkerboard_reads_every_written_word_on_both_ports():
    cycles = scenario.checkerboard()
    written = [(cycle.wa, cycle.wd) for cycle in cycles if cycle.we]
    assert written == [(row, scenario.checkerboard_word(row)) for row in range(WORDS)] + \
        [(row, scenario.checkerboard_word(row, inverse=True)) for row in range(WORDS)]
    for index, cycle in enumerate(cycles):
        if cycle.we and index > 0:
            later = cycles[index + 1:index + 3]
            assert cycle.wa in [read.ra0 for read in later] and cycle.wa in [read.ra1 for read in later]


def checkerboard_run(folder, flipped=None, wrong=None):
    cycles = scenario.checkerboard()
    words = scenario.expected_reads(cycles, scenario.start_pattern(1))
    if wrong is not None:
        words[wrong[0]] = (words[wrong[0]][0] ^ wrong[1], words[wrong[0]][1])
    folder.mkdir()
    save(waveforms(cycles, words, [2.0] * len(cycles)), folder / "readout.txt")
    save(cell_table(cycles, flipped, "_", scenario.start_pattern(1)), folder / "cells.txt")
    return folder


def test_checkerboard_figures_count_errors_and_flips(tmp_path):
    clean = readout.figures("checkerboard", 1, checkerboard_run(tmp_path / "a"), VDD)
    assert clean == {"errors": 0, "flips": 0}
    marked = readout.figures("checkerboard", 1, checkerboard_run(tmp_path / "b", flipped=(4, 15, 2),
                                                                 wrong=(20, 0x0007)), VDD)
    assert marked == {"errors": 3, "flips": 1}


def test_checkerboard_fails_without_cell_states(tmp_path):
    folder = checkerboard_run(tmp_path / "a")
    (folder / "cells.txt").unlink()
    with pytest.raises(readout.ReadoutError, match="missing"):
        readout.figures("checkerboard", 1, folder, VDD)



# CLOCK PERIOD

def test_period_is_read_from_the_stimulus(tmp_path):
    (tmp_path / "good.inc").write_text("* start seed 1\n* period 3.5 ns\n")
    (tmp_path / "bad.inc").write_text("* start seed 1\n")
    assert readout.period_ns(tmp_path / "good.inc") == 3.5
    with pytest.raises(readout.ReadoutError, match="period"):
        readout.period_ns(tmp_path / "bad.inc")


def test_reads_are_sampled_at_the_period_given():
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    table = waveforms(cycles, expected, [2.0] * len(cycles))
    assert readout.read_errors(table, cycles, expected, VDD) == (0, 0)
    assert readout.read_errors(table, cycles, expected, VDD, period=3.5)[0] > 0


# EARLIEST RD CHANGE

def test_earliest_change_is_the_fastest_bit_of_any_cycle():
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    delays = [2.0] * len(cycles)
    delays[5], delays[7] = 1.3, 2.6
    table = waveforms(cycles, expected, delays)
    assert readout.earliest_change_ns(table, cycles, VDD) == pytest.approx(1.3, abs=0.01)
    delays[5], delays[7] = 2.6, 1.3
    assert readout.earliest_change_ns(waveforms(cycles, expected, delays), cycles, VDD) == pytest.approx(1.3, abs=0.01)


# WRONG READS

def wrong_words(cycles, changes):
    """Expected reads with the word of each (cycle, port) in changes replaced."""
    words = scenario.expected_reads(cycles, scenario.start_pattern(1))
    for (index, port), word in changes.items():
        pair = list(words[index])
        pair[port] = word
        words[index] = tuple(pair)
    return words


def test_wrong_reads_give_cycle_port_row_and_words():
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    words = wrong_words(cycles, {(6, 1): expected[6][1] ^ 0x0101})
    found = readout.wrong_reads(waveforms(cycles, words, [2.0] * len(cycles)), cycles, expected, VDD)
    assert found == [readout.WrongRead(6, 1, cycles[6].ra1, expected[6][1] ^ 0x0101, expected[6][1],
                                       expected[5][1])]
    assert found[0].bits == 2


@pytest.mark.parametrize("first_port", [0, 1])
def test_wrong_reads_come_in_cycle_order_whatever_the_port(first_port):
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    words = wrong_words(cycles, {(7, 1 - first_port): expected[7][1 - first_port] ^ 0x8000,
                                 (4, first_port): expected[4][first_port] ^ 0x0003})
    found = readout.wrong_reads(waveforms(cycles, words, [2.0] * len(cycles)), cycles, expected, VDD)
    assert [(read.cycle, read.port, read.bits) for read in found] == [(4, first_port, 2), (7, 1 - first_port, 1)]


def test_a_late_read_shows_the_previous_word_and_a_same_address_read_the_written_word():
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    same = next(index for index, cycle in enumerate(cycles) if cycle.we and cycle.ra0 == cycle.wa)
    words = wrong_words(cycles, {(same, 0): cycles[same].wd, (8, 1): expected[7][1]})
    found = readout.wrong_reads(waveforms(cycles, words, [2.0] * len(cycles)), cycles, expected, VDD)
    assert [(read.cycle, read.port) for read in found] == [(same, 0), (8, 1)]
    assert found[0].written == found[0].read == cycles[same].wd
    assert found[1].previous == found[1].read and found[1].written is None
    assert str(found[1]) == (f"cycle 8, port 1, row {cycles[8].ra1}: read 0x{expected[7][1]:04x}, "
                             f"expected 0x{expected[8][1]:04x}, previous 0x{expected[7][1]:04x}, "
                             "16 bits wrong (0xffff)")
    assert f", written 0x{cycles[same].wd:04x}, " in str(found[0])


def test_wrong_reads_leave_out_the_power_up_cycle():
    cycles = scenario.cycle()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    words = wrong_words(cycles, {(0, 0): expected[0][0] ^ FULL, (0, 1): expected[0][1] ^ 0x0001})
    assert readout.wrong_reads(waveforms(cycles, words, [2.0] * len(cycles)), cycles, expected, VDD) == []



# SHORTENED SEQUENCES

def period_run(folder, count, period=PERIOD_NS, changes=None):
    """A stimulus of the period sequence's first count cycles and RD waveforms that read them, with changes."""
    folder.mkdir()
    with open(folder / "stimulus.inc", "w") as stream:
        stimulus.write("period", 1, stream, period, count)
    cycles = scenario.period()[:count]
    words = wrong_words(cycles, changes or {})
    save(waveforms(cycles, words, [2.0] * count), folder / "readout.txt")
    return str(folder / "stimulus.inc"), str(folder)


def test_cycle_count_is_read_from_the_stimulus(tmp_path):
    (tmp_path / "eight.inc").write_text("* start seed 1\n* period 5 ns\n* cycles 8\n")
    (tmp_path / "whole.inc").write_text("* start seed 1\n* period 5 ns\n")
    (tmp_path / "garbled.inc").write_text("* start seed 1\n* period 5 ns\n* cycles eight\n")
    assert readout.cycle_count(tmp_path / "eight.inc") == 8
    assert readout.cycle_count(tmp_path / "whole.inc") is None
    with pytest.raises(readout.ReadoutError, match="cycle count"):
        readout.cycle_count(tmp_path / "garbled.inc")


def test_a_shortened_run_is_judged_on_its_own_cycles(tmp_path, capsys):
    include, folder = period_run(tmp_path / "run", 8)
    readout.main(["period", include, folder, str(VDD)])
    assert capsys.readouterr().out == "errors = 0\nsame_address_errors = 0\n"
    assert len(readout.sequence("period", 8)) == 8


def test_a_count_beyond_the_sequence_fails(tmp_path):
    with pytest.raises(readout.ReadoutError, match="not 99"):
        readout.sequence("period", 99)
    include, folder = period_run(tmp_path / "run", 8)
    Path(include).write_text(Path(include).read_text().replace("* cycles 8", "* cycles 99"))
    with pytest.raises(SystemExit) as stop:
        readout.main(["period", include, folder, str(VDD)])
    assert stop.value.code != 0


def test_a_shortened_run_fails_against_the_whole_sequence(tmp_path):
    include, folder = period_run(tmp_path / "run", 8)
    Path(include).write_text(Path(include).read_text().replace("* cycles 8\n", ""))
    with pytest.raises(SystemExit) as stop:
        readout.main(["period", include, folder, str(VDD)])
    assert "no sample" in str(stop.value.code)


def test_wrong_command_prints_each_wrong_read(tmp_path, capsys):
    cycles = scenario.period()
    expected = scenario.expected_reads(cycles, scenario.start_pattern(1))
    include, folder = period_run(tmp_path / "run", 8, changes={(6, 0): expected[6][0] ^ 0x00F0,
                                                               (3, 1): expected[3][1] ^ 0x0001})
    readout.main(["wrong", "period", include, folder, str(VDD)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wrong_reads = 2"
    assert lines[1].startswith(f"cycle 3, port 1, row {cycles[3].ra1}: ") and lines[1].endswith("1 bits wrong (0x0001)")
    assert lines[2].startswith(f"cycle 6, port 0, row {cycles[6].ra0}: ") and lines[2].endswith("4 bits wrong (0x00f0)")
    readout.main(["period", include, folder, str(VDD)])
    assert capsys.readouterr().out.startswith("errors = 5\n")


def test_wrong_command_fails_on_a_garbled_file(tmp_path):
    include, folder = period_run(tmp_path / "run", 8)
    shutil.copy(CASES / "short_row.txt", Path(folder) / "readout.txt")
    with pytest.raises(SystemExit) as stop:
        readout.main(["wrong", "period", include, folder, str(VDD)])
    assert stop.value.code != 0
