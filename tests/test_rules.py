import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"

ACTIV, PSD, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (31, 0), (46, 21), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def run(*args):
    return subprocess.run([sys.executable, "-m", "regfile.rules", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def write(path, boxes, cell="column"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def nplus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


# N+ with a tie 2 um away and a narrow Metal1 stub, far from the shapes under test
METAL1_STUB = [(METAL1, (-60, -5, -59, -4.84))]
BACKGROUND = nplus(-60, 0) + tie(-58, 0) + METAL1_STUB


def check(tmp_path, boxes):
    done = run(write(tmp_path / "layout.gds", boxes))
    return done, figures(done.stdout)


# LU.B

@pytest.mark.parametrize("gap, code", [(19.0, 0), (21.0, 1)])
def test_lu_b_limit(tmp_path, gap, code):
    # The far edge of the 1 um N+ square is gap um from the tie. At 21 um its near edge is exactly 20 um
    # away, and the square must still fail because every part of it counts.
    done, found = check(tmp_path, nplus(0, 0) + tie(gap, 0) + METAL1_STUB)
    assert done.returncode == code, done.stdout + done.stderr
    assert found["lu_b_worst_um"] == pytest.approx(gap, abs=0.01)
    assert found["lu_b_violations"] == code
    if code:
        assert "LU.b N+ Activ beyond 20 um" in done.stdout


def test_lu_b_distance_is_euclidean(tmp_path):
    # Corner (0, 0) to the tie corner (12, 15) is 19.209 um, where the square metric gives 15 and Manhattan 27.
    done, found = check(tmp_path, nplus(0, 0) + tie(12, 15) + METAL1_STUB)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["lu_b_worst_um"] == pytest.approx(19.209, abs=0.01)


@pytest.mark.parametrize("first_gap, second_gap", [(5.0, 12.0), (12.0, 5.0)])
def test_lu_b_worst_of_two(tmp_path, first_gap, second_gap):
    boxes = nplus(0, 0) + tie(first_gap, 0) + nplus(0, 100) + tie(second_gap, 100) + METAL1_STUB
    done, found = check(tmp_path, boxes)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["lu_b_worst_um"] == pytest.approx(12.0, abs=0.01)


def test_lu_b_one_of_two_too_far(tmp_path):
    boxes = nplus(0, 0) + tie(25, 0) + nplus(0, 100) + tie(3, 100) + METAL1_STUB
    done, found = check(tmp_path, boxes)
    assert done.returncode == 1
    assert found["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert found["lu_b_violations"] == 1
    assert "at (0.500, 0.500) um" in done.stdout


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    # An NWell tie 50 um from the nearest substrate tie is not N+ Activ inside PWell.
    boxes = nplus(0, 0) + tie(4, 0) + nplus(0, 50) + [(NWELL, (-1, 49, 2, 52))] + METAL1_STUB
    done, found = check(tmp_path, boxes)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["lu_b_worst_um"] == pytest.approx(4.0, abs=0.01)


def test_lu_b_ignores_nplus_under_pwell_block(tmp_path):
    boxes = nplus(0, 0) + tie(4, 0) + nplus(0, 50) + [(PWELL_BLOCK, (-1, 49, 2, 52))] + METAL1_STUB
    done, found = check(tmp_path, boxes)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["lu_b_worst_um"] == pytest.approx(4.0, abs=0.01)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    boxes = nplus(0, 0) + tie(4, 0) + tie(30, 0) + [(NWELL, (3, -1, 6, 2))] + METAL1_STUB
    done, found = check(tmp_path, boxes)
    assert done.returncode == 1
    assert found["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("boxes, words", [
    (tie(4, 0) + METAL1_STUB, "no N+ Activ"),
    (nplus(0, 0) + METAL1_STUB, "no substrate tie"),
    (nplus(0, 0) + tie(4, 0) + [(NWELL, (3, -1, 6, 2))] + METAL1_STUB, "no substrate tie"),
])
def test_lu_b_cannot_run(tmp_path, boxes, words):
    done, found = check(tmp_path, boxes)
    assert done.returncode == 2
    assert "lu_b_worst_um" not in found
    assert words in done.stderr


# WIDE LINE SPACE
# The ordinary spaces are 0.18 um on Metal1 (M1.b), 0.21 um on Metal2 to Metal5 (Mn.b) and 2 um on
# TopMetal2 (TM2.b). Every case below keeps them, so only the wide line rules can fail.

def beside(layer, width, space, run, neighbour=0.2):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + neighbour))]


@pytest.mark.parametrize("layer, width, space, run, rule", [
    (METAL2, 0.4, 0.23, 2.0, "M2.e Metal2"),
    (METAL2, 0.4, 0.23, 1.1, "M2.e Metal2"),
    (METAL1, 0.31, 0.21, 2.0, "M1.e Metal1"),
    (METAL1, 10.5, 0.5, 12.0, "M1.f Metal1"),
    (METAL5, 0.4, 0.23, 2.0, "M5.e Metal5"),
    (METAL3, 10.5, 0.55, 12.0, "M3.f Metal3"),
    (TOPMETAL2, 6.0, 4.0, 60.0, "TM2.bR TopMetal2"),
])
def test_wide_space_fails(tmp_path, layer, width, space, run, rule):
    done, found = check(tmp_path, BACKGROUND + beside(layer, width, space, run))
    assert done.returncode == 1
    assert found["wide_space_violations"] == 1
    assert f"{rule} space {space:.3f} um" in done.stdout


@pytest.mark.parametrize("layer, width, space, run", [
    (METAL2, 0.4, 0.25, 2.0),
    (METAL2, 0.4, 0.23, 0.8),
    (METAL2, 0.4, 0.23, 1.0),  # a run of exactly 1 um is not more than 1 um
    (METAL2, 0.38, 0.23, 2.0),  # not wider than 0.39 um
    (METAL1, 0.29, 0.21, 2.0),
    (METAL1, 0.4, 0.23, 2.0),  # 0.24 um holds from Metal2 up
    (METAL1, 10.5, 0.6, 12.0),
    (METAL3, 10.5, 0.6, 12.0),
    (METAL3, 10.5, 0.55, 9.0),
    (TOPMETAL2, 6.0, 5.0, 60.0),
    (TOPMETAL2, 6.0, 4.0, 40.0),
])
def test_wide_space_passes(tmp_path, layer, width, space, run):
    done, found = check(tmp_path, BACKGROUND + beside(layer, width, space, run))
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["wide_space_violations"] == 0


def test_wide_space_run_is_the_overlap(tmp_path):
    # A 3 um neighbour overlaps a long wide line by 0.8 um only.
    boxes = BACKGROUND + [(METAL2, (0, 0, 10, 0.4)), (METAL2, (9.2, 0.63, 12.2, 0.83))]
    done, found = check(tmp_path, boxes)
    assert found["wide_space_violations"] == 0


def test_two_wide_lines_count_once(tmp_path):
    done, found = check(tmp_path, BACKGROUND + beside(METAL2, 0.4, 0.23, 2.0, neighbour=0.4))
    assert found["wide_space_violations"] == 1


def test_topmetal2_inside_ind_is_not_checked(tmp_path):
    boxes = BACKGROUND + beside(TOPMETAL2, 6.0, 4.0, 60.0) + [(IND, (-1, -1, 61, 7))]
    done, found = check(tmp_path, boxes)
    assert found["wide_space_violations"] == 0


@pytest.mark.parametrize("first, second", [(0.22, 0.23), (0.23, 0.22)])
def test_each_violation_has_its_line(tmp_path, first, second):
    moved = [(layer, (left + 20, bottom, right + 20, top))
             for layer, (left, bottom, right, top) in beside(METAL4, 0.4, second, 2.0)]
    boxes = BACKGROUND + beside(METAL2, 0.4, first, 2.0) + moved
    done, found = check(tmp_path, boxes)
    assert done.returncode == 1
    assert found["wide_space_violations"] == 2
    assert f"M2.e Metal2 space {first:.3f} um under 0.24 um at (1.000, {0.4 + first / 2:.3f}) um" in done.stdout
    assert f"M4.e Metal4 space {second:.3f} um under 0.24 um at (21.000, {0.4 + second / 2:.3f}) um" in done.stdout


def test_no_metal1_cannot_run(tmp_path):
    done, found = check(tmp_path, nplus(0, 0) + tie(4, 0))
    assert done.returncode == 2
    assert "wide_space_violations" not in found
    assert "no Metal1" in done.stderr


# FILES AND CELLS

def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


def test_garbled_file():
    done = run(CASES / "garbled_stream.txt")
    assert done.returncode == 2
    assert "cannot read" in done.stderr
    assert not figures(done.stdout)


def test_truncated_file(tmp_path):
    whole = write(tmp_path / "whole.gds", BACKGROUND).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    done = run(tmp_path / "cut.gds")
    assert done.returncode == 2
    assert "cannot read" in done.stderr


def test_named_cell(tmp_path):
    path = write(tmp_path / "layout.gds", BACKGROUND, cell="column")
    assert run(path, "column").returncode == 0
    done = run(path, "array")
    assert done.returncode == 2
    assert "no cell array" in done.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("column", "spare"):
        cell = layout.create_cell(name)
        for layer, box in BACKGROUND:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "layout.gds"))
    assert run(tmp_path / "layout.gds").returncode == 2
    assert run(tmp_path / "layout.gds", "spare").returncode == 0
