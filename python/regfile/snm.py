"""Hold static noise margin of the bitcell from its butterfly curves.

usage: python3 -m regfile.snm FILE [--lobes]

The plane is turned by 45 degrees (Seevinck, List and Lohstroh, IEEE JSSC 1987), so that at each
u the largest square in a lobe has the diagonal vR(u) - vL(u). The lobes lie on either side of
the one metastable crossing, and the smaller lobe's square is the hold SNM.
"""

import bisect
import math
import sys
from pathlib import Path

COLUMNS = ("r_in", "r_out", "l_in", "l_out")
ROOT2 = math.sqrt(2.0)
LEAST_POINTS = 3


class SnmError(Exception):
    pass


def read_curves(path):
    """The four named columns of the file, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SnmError(f"{path} can't be read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise SnmError(f"{path} is empty")
    names = lines[0][1]
    if any(_is_number(word) for word in names):
        raise SnmError(f"{path} has no header line naming its columns {' '.join(COLUMNS)}")
    for name in COLUMNS:
        if names.count(name) != 1:
            raise SnmError(f"{path} has {names.count(name)} columns named {name}, not 1 (it has: {' '.join(names)})")
    if len(set(names)) != len(names):
        raise SnmError(f"{path} names a column twice: {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise SnmError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            if not _is_number(word):
                raise SnmError(f"{path}, line {number}: {name} is {word!r}, not a finite number")
            columns[name].append(float(word))
    if len(lines) - 1 < LEAST_POINTS:
        raise SnmError(f"{path} holds {len(lines) - 1} points, and a transfer curve needs {LEAST_POINTS} or more")
    return {name: columns[name] for name in COLUMNS}


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _turned(name, inputs, outputs, input_is_x):
    """The curve as points (u, v) with u rising strictly, after checking that it is an inverter's."""
    points = sorted(zip(inputs, outputs))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise SnmError(f"the {name} curve has the input {next(b[0] for a, b in zip(points, points[1:]) if b[0] <= a[0]):g} twice")
    span = points[-1][0] - points[0][0]
    if points[0][1] - points[-1][1] < span / 2:
        raise SnmError(f"the {name} curve does not fall like an inverter's: its output goes from {points[0][1]:g} "
                       f"to {points[-1][1]:g} as its input goes from {points[0][0]:g} to {points[-1][0]:g}")
    for a, b in zip(points, points[1:]):
        if b[1] - a[1] >= b[0] - a[0]:
            raise SnmError(f"the {name} curve rises as steeply as its input between inputs {a[0]:g} and {b[0]:g}, "
                           "so it has no single value along the butterfly's diagonal")
    xy = [(i, o) if input_is_x else (o, i) for i, o in points]
    turned = [((x - y) / ROOT2, (x + y) / ROOT2) for x, y in xy]
    return turned if input_is_x else turned[::-1]


def _at(curve, u, us):
    """v of a curve at u, straight between its points; u within the curve."""
    index = bisect.bisect_left(us, u)
    if us[index] == u:
        return curve[index][1]
    (u0, v0), (u1, v1) = curve[index - 1], curve[index]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def squares(columns):
    """The largest squares of the upper-left and the lower-right lobes, each as two opposite corners (x, y) in V."""
    right = _turned("right inverter (r_in, r_out)", columns["r_in"], columns["r_out"], True)
    left = _turned("left inverter (l_in, l_out)", columns["l_in"], columns["l_out"], False)
    low, high = max(right[0][0], left[0][0]), min(right[-1][0], left[-1][0])
    if not low < high:
        raise SnmError("the two curves share no stretch of the butterfly's diagonal: are they of the same cell and supply?")
    right_us, left_us = [u for u, _ in right], [u for u, _ in left]
    grid = sorted({low, high, *(u for u in right_us + left_us if low <= u <= high)})
    gaps = [_at(right, u, right_us) - _at(left, u, left_us) for u in grid]
    scale = max(abs(v) for _, v in right + left)
    tiny = 1e-9 * scale
    signs = [(index, 1 if gap > 0 else -1) for index, gap in enumerate(gaps) if abs(gap) > tiny]
    falls = [n for n in range(1, len(signs)) if signs[n - 1][1] > 0 > signs[n][1]]
    if len(falls) != 1:
        crossings = sum(a[1] != b[1] for a, b in zip(signs, signs[1:]))
        what = ("no two lobes: the cell holds one state alone" if not falls else
                f"{len(falls)} metastable points, so more than two lobes")
        raise SnmError(f"the curves cross {crossings} times between their ends and make {what}")
    fall = falls[0]
    upper = _run(signs, fall - 1, -1)
    lower = _run(signs, fall, 1)
    found = []
    for run, sign, name in ((upper, 1, "upper-left"), (lower, -1, "lower-right")):
        best = max(run, key=lambda index: sign * gaps[index])
        if best in (0, len(grid) - 1):
            raise SnmError(f"the {name} lobe's largest square lies at the end of the curves, so the lobe may go on "
                           "beyond them: sweep each input over the whole supply")
        u = grid[best]
        ends = (_at(left, u, left_us), _at(right, u, right_us))
        found.append(tuple(((u + v) / ROOT2, (v - u) / ROOT2) for v in ends))
    return tuple(found)


def lobes(columns):
    """The sides (V) of the largest squares in the upper-left and the lower-right lobes."""
    return tuple(abs(corner[1][0] - corner[0][0]) for corner in squares(columns))


def _run(signs, start, step):
    """The grid indices of the stretch of one sign that starts at signs[start] and goes in direction step."""
    sign, found, n = signs[start][1], [], start
    while 0 <= n < len(signs) and signs[n][1] == sign:
        found.append(signs[n][0])
        n += step
    return found


def hold_mv(path):
    return min(lobes(read_curves(path))) * 1000.0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    words = [arg for arg in args if arg != "--lobes"]
    if len(words) != 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        upper, lower = lobes(read_curves(words[0]))
    except SnmError as error:
        print(f"regfile.snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_mv = {min(upper, lower) * 1000:.6g}")
    if "--lobes" in args:
        print(f"upper-left lobe (q low): {upper * 1000:.6g} mV; lower-right lobe (q high): {lower * 1000:.6g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
