"""The butterfly-curve SNM fit (python/regfile/snm.py) on curves whose squares are known by hand.

The cases in tests/cases/snm are piecewise-linear inverters on a 0.05 V grid, with a 1 V supply:
PWL(lo, hi) is 1 V up to lo, 0 V from hi, and straight between.

symmetric.txt: both inverters PWL(0.4, 0.6). In the upper-left lobe the square's lower-left corner
sits on the left inverter's curve at (q, qb) = (0, 0.6) and its upper-right corner on the right one's
flat top at (0.4, 1.0): side 0.4 V. The lower-right lobe is its mirror: 400 mV.

right_weak.txt: the right inverter PWL(0.3, 0.4), the left PWL(0.4, 0.6).
- Upper-left lobe: lower-left corner (0, 0.6) again; the upper-right corner (s, 0.6 + s) must lie
  under the right curve's slope qb = 4 - 10 q, so 0.6 + s = 4 - 10 s and s = 3.4/11 = 0.30909 V.
- Lower-right lobe: lower-left corner on the right curve at (0.4, 0); the upper-right corner
  (0.4 + s, s) must lie left of the left curve's slope q = 3 - 5 qb, so 0.4 + s = 3 - 5 s and
  s = 2.6/6 = 0.43333 V.
The smaller lobe gives 309.09 mV. left_weak.txt swaps the inverters, which mirrors the butterfly:
the same two lobes, in the other order.

A factor of 2 or sqrt2 in the side, the larger lobe, one lobe taken by its place rather than its
size, or a curve read with its input and output swapped all give other numbers or an error.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
sys.path.insert(0, str(ROOT / "python"))

from regfile import snm  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, "-m", "regfile.snm", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})


def test_symmetric_pwl_square_is_vil():
    upper, lower = snm.lobes(snm.read_curves(CASES / "symmetric.txt"))
    assert upper == pytest.approx(0.4, abs=1e-6)
    assert lower == pytest.approx(0.4, abs=1e-6)
    assert snm.hold_mv(CASES / "symmetric.txt") == pytest.approx(400.0, abs=1e-3)


@pytest.mark.parametrize("name, upper, lower", [("right_weak.txt", 3.4 / 11, 2.6 / 6), ("left_weak.txt", 2.6 / 6, 3.4 / 11)])
def test_unequal_lobes_smaller_wins_in_either_order(name, upper, lower):
    found = snm.lobes(snm.read_curves(CASES / name))
    assert found == pytest.approx((upper, lower), abs=1e-6)
    assert snm.hold_mv(CASES / name) == pytest.approx(1000 * 3.4 / 11, abs=1e-3)


@pytest.mark.parametrize("name", ["right_weak.txt", "left_weak.txt"])
def test_command_prints_the_smaller_lobe(name):
    done = run(CASES / name)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "hold_mv = 309.091"


def test_sweep_order_and_extra_columns_do_not_matter(tmp_path):
    lines = (CASES / "symmetric.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    # ngspice's v-sweep column first, and the left curve's rows in the other order
    text = ["v-sweep r_in r_out l_in l_out"]
    text += [" ".join([right[0], right[0], right[1], *left[2:]]) for right, left in zip(rows, rows[::-1])]
    (tmp_path / "butterfly.txt").write_text("\n".join(text) + "\n")
    assert snm.hold_mv(tmp_path / "butterfly.txt") == pytest.approx(400.0, abs=1e-3)


def test_smooth_curves_against_squares_built_directly(tmp_path):
    # Logistic inverters qb = f(q), q = f(qb) with f(x) = 1/(1 + exp(40 (x - 1/2))), written on a 1 mV grid.
    # The reference builds the squares themselves from f, with no turned axes and no table: put the lower-left
    # corner on the left curve at (f(y0), y0), grow the side s until the upper-right corner meets the right curve,
    # y0 + s = f(f(y0) + s), and take the largest s over y0. The two must agree to a few microvolts.
    def f(x):
        return 1 / (1 + math.exp(40 * (x - 0.5)))

    def side(y0):
        low, high = 0.0, 1.0
        for _ in range(50):
            s = (low + high) / 2
            low, high = (s, high) if y0 + s <= f(f(y0) + s) else (low, s)
        return low

    reference = max(side(0.5 + n / 4000) for n in range(2001))
    assert 0.38 < reference < 0.39
    grid = [n / 1000 for n in range(1001)]
    (tmp_path / "b.txt").write_text("r_in r_out l_in l_out\n" + "".join(f"{x} {f(x)} {x} {f(x)}\n" for x in grid))
    upper, lower = snm.lobes(snm.read_curves(tmp_path / "b.txt"))
    assert upper == pytest.approx(reference, abs=5e-6)
    assert lower == pytest.approx(reference, abs=5e-6)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled.txt", "not a finite number"),
    ("in_out_swapped.txt", "right inverter"),
    ("one_state.txt", "no two lobes"),
])
def test_bad_input_fails_without_a_figure(name, words):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "hold_mv" not in done.stdout
    assert words in done.stderr


@pytest.mark.parametrize("text, words", [
    ("r_in r_out l_in l_out\n", "holds 0 points"),
    ("0 1 0 1\n0.5 0.5 0.5 0.5\n1 0 1 0\n", "no header"),
    ("r_in r_out l_in\n0 1 0\n0.5 0.5 0.5\n1 0 1\n", "columns named l_out"),
    ("r_in r_out l_in l_out\n0 1 0 1\n0.5 0.5 0.5\n1 0 1 0\n", "3 values under 4 names"),
    ("r_in r_out l_in l_out\n0 1 0 1\n0.5 nan 0.5 0.5\n1 0 1 0\n", "not a finite number"),
])
def test_malformed_tables_fail(tmp_path, text, words):
    (tmp_path / "b.txt").write_text(text)
    with pytest.raises(snm.SnmError, match=words):
        snm.read_curves(tmp_path / "b.txt")


def test_square_corners_of_unequal_lobes():
    upper, lower = snm.squares(snm.read_curves(CASES / "right_weak.txt"))
    assert sorted(upper) == [pytest.approx((0.0, 0.6), abs=1e-6), pytest.approx((3.4 / 11, 0.6 + 3.4 / 11), abs=1e-6)]
    assert sorted(lower) == [pytest.approx((0.4, 0.0), abs=1e-6), pytest.approx((0.4 + 2.6 / 6, 2.6 / 6), abs=1e-6)]
