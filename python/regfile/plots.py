"""Draws the datasheet's plots from recorded runs.

usage: python3 -m regfile.plots BUTTERFLY WAVES_TT WAVES_SS DATASHEET_RECORD OUT_FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import readout, snm  # noqa: E402
from .scenario import edge_ns  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TIMED_CYCLE = 2  # the model read's cycle with a write and a change of every RD bit


def butterfly(path, out):
    columns = snm.read_curves(path)
    figure, axes = plt.subplots(figsize=(4, 4))
    axes.plot(columns["r_in"], columns["r_out"], label="right inverter")
    axes.plot(columns["l_out"], columns["l_in"], label="left inverter")
    for first, second in snm.squares(columns):
        xs = [first[0], second[0], second[0], first[0], first[0]]
        ys = [first[1], first[1], second[1], second[1], first[1]]
        axes.plot(xs, ys, color="black", linewidth=0.8)
    side = min(snm.lobes(columns))
    axes.set_title(f"Hold butterfly, tt, 1.08 V: SNM {side * 1000:.0f} mV")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def cycle(path, corner, out):
    table = readout.read_table(path)
    time = [value * 1e9 for value in readout.column(table, "time", path)]
    start, stop = edge_ns(TIMED_CYCLE) - 0.5, edge_ns(TIMED_CYCLE + 1)
    window = [index for index, value in enumerate(time) if start <= value <= stop]
    groups = [("Read wordlines and strobes", ["clk", "xdut.rwl0_9", "xdut.rwl1_9", "xdut.sae"]),
              ("Read bitlines and outputs, bit 0", ["xdut.rbl0_0", "xdut.rbl1_0", "rd0_0", "rd1_0"]),
              ("Write of row 12, bit 0", ["xdut.wwl12", "xdut.wbl0", "xdut.wblb0",
                                          "xdut.xarray.xcol0.xcell12_q"])]
    figure, panels = plt.subplots(len(groups), 1, figsize=(6, 6), sharex=True)
    for axes, (title, names) in zip(panels, groups):
        for name in names:
            values = readout.column(table, name, path)
            label = name.replace("xdut.xarray.xcol0.", "").replace("xdut.", "")
            axes.plot([time[index] - edge_ns(TIMED_CYCLE) for index in window],
                      [values[index] for index in window], label=label)
        axes.set_title(title, fontsize=9)
        axes.set_ylabel("V")
        axes.legend(loc="center right", fontsize=6)
    panels[-1].set_xlabel("time from the CLK edge (ns)")
    figure.suptitle(f"One write and two reads at {corner}, extracted column", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def access(folder, out):
    found = {}
    for corner in CORNERS:
        path = Path(folder) / f"model_{corner}.log"
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing")
        line = re.search(rf"(?m)^model {corner}: (.*)$", path.read_text())
        if not line:
            raise SystemExit(f"plots: {path} has no figures of the model bench")
        figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", line[1]))
        for name in ("access_ns", "transistor_access_ns"):
            if name not in figures:
                raise SystemExit(f"plots: {path} has no {name}")
        found[corner] = (float(figures["transistor_access_ns"]), float(figures["access_ns"]))
    figure, axes = plt.subplots(figsize=(5, 3))
    places = range(len(CORNERS))
    axes.bar([place - 0.2 for place in places], [found[corner][0] for corner in CORNERS], 0.4,
             label="transistors, extracted column")
    axes.bar([place + 0.2 for place in places], [found[corner][1] for corner in CORNERS], 0.4,
             label="real-number model")
    axes.axhline(3.5, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("read access (ns)")
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip())
    for path in argv[:3]:
        if not Path(path).is_file():
            sys.exit(f"plots: {path} is missing")
    out = Path(argv[4])
    out.mkdir(parents=True, exist_ok=True)
    butterfly(argv[0], out / "butterfly.png")
    cycle(argv[1], "tt", out / "cycle_tt.png")
    cycle(argv[2], "ss", out / "cycle_ss.png")
    access(argv[3], out / "access.png")


if __name__ == "__main__":
    main(sys.argv[1:])
