"""Writes a bench's cycles, start words and expected reads as a text file for the model's testbench.

usage: python3 -m regfile.vectors BENCH SEED OUT
"""

import sys

from . import scenario


def lines(bench, seed):
    cycles = scenario.BENCHES[bench]()
    start = scenario.start_pattern(seed)
    expected = scenario.expected_reads(cycles, start)
    found = [f"{len(cycles)}"] + [f"{word:04x}" for word in start]
    for cycle, (read0, read1) in zip(cycles, expected):
        found.append(f"{cycle.we} {cycle.wa:x} {cycle.wd:04x} {cycle.ra0:x} {cycle.ra1:x} "
                     f"{int(cycle.checked)} {int(cycle.timed)} {read0:04x} {read1:04x}")
    return found


def main(argv):
    if len(argv) != 3 or argv[0] not in scenario.BENCHES:
        sys.exit(f"usage: python3 -m regfile.vectors {{{','.join(scenario.BENCHES)}}} SEED OUT")
    with open(argv[2], "w") as stream:
        stream.write("\n".join(lines(argv[0], int(argv[1]))) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
