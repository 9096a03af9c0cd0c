"""Cycle sequences of the whole-macro benches and the words that they must read back."""

import dataclasses
import random

WORDS = 16
BITS = 16
PERIOD_NS = 5.0
FIRST_EDGE_NS = 2.0  # first CLK rise, 1 ns after the supply ramp
RAMP_NS = 1.0
SETTLE_NS = 4.9  # where in a cycle RD and the cells are sampled
FULL = (1 << BITS) - 1


@dataclasses.dataclass(frozen=True)
class Cycle:
    we: int
    wa: int
    wd: int
    ra0: int
    ra1: int
    checked: bool = True  # reads of a power-up cycle are not judged
    timed: bool = False  # every RD bit of both ports changes here


def checkerboard_word(row, inverse=False):
    word = sum(((row + bit) % 2) << bit for bit in range(BITS))
    return word ^ FULL if inverse else word


# BENCHES

def cycle():
    """Writes and dual reads with all-0, all-1 and checkerboard words, reads of the row being written, a row
    written twice in a row, and two cycles that write nothing, where only the strobe chain sets the time step.
    Every write is read back in the next cycle, and every judged read is of a row that the bench has written."""
    return [
        Cycle(1, 2, 0x0000, 7, 9, checked=False),
        Cycle(1, 5, 0xAAAA, 2, 2),
        Cycle(1, 6, 0x5555, 5, 5),
        Cycle(1, 6, 0xAAAA, 6, 6, timed=True),  # second write of row 6, read on both ports
        Cycle(1, 9, FULL, 6, 5, timed=True),
        Cycle(1, 10, 0x0000, 9, 2),
        Cycle(1, 15, FULL, 10, 9, timed=True),
        Cycle(1, 10, FULL, 15, 10, timed=True),
        Cycle(0, 2, 0x0F0F, 2, 10, timed=True),
        Cycle(0, 9, 0xF0F0, 9, 2, timed=True),
    ]


def checkerboard():
    """Checkerboard, then its inverse, each word read back on both ports before it is overwritten."""
    cycles = []
    for index in range(2 * WORDS + 2):
        if index < WORDS:
            we, wa, wd = 1, index, checkerboard_word(index)
        elif index < 2 * WORDS:
            we, wa, wd = 1, index - WORDS, checkerboard_word(index - WORDS, inverse=True)
        else:
            we, wa, wd = 0, 0, 0
        ra0 = (index - 1) % WORDS if index <= WORDS else (index - WORDS - 1) % WORDS
        ra1 = (index - 2) % WORDS if index <= WORDS + 1 else (index - WORDS - 2) % WORDS
        if index == 1:
            ra1 = 0  # the start pattern of row 15 may be lost to a power-up write
        cycles.append(Cycle(we, wa, wd, ra0, ra1, checked=index > 0))
    return cycles


def power():
    """A write and two reads every cycle, with data that alternates from one cycle to the next."""
    return [Cycle(1, index % WORDS, 0x5555 if index % 2 else 0xAAAA, (index - 1) % WORDS, (index - 2) % WORDS,
                  checked=index > 1) for index in range(10)]


def model_read():
    """The model bench's reference read on transistors: every RD bit of both ports changes in its last cycle,
    which also writes."""
    return [
        Cycle(1, 5, FULL, 7, 9, checked=False),
        Cycle(1, 9, 0x0000, 5, 5),
        Cycle(1, 12, 0x5555, 9, 9, timed=True),
    ]


def random_sequence(seed=1, count=1024):
    """Seeded writes and dual reads for the model alone, a quarter of them reading the row being written."""
    generator = random.Random(seed)
    cycles = []
    for index in range(count):
        wa = generator.randrange(WORDS)
        ra0, ra1 = generator.randrange(WORDS), generator.randrange(WORDS)
        if generator.random() < 0.25:
            ra0, ra1 = (wa, ra1) if generator.random() < 0.5 else (ra0, wa)
        cycles.append(Cycle(generator.getrandbits(1), wa, generator.getrandbits(BITS), ra0, ra1))
    return cycles


# One letter a cycle: W writes a row not written yet, or another row once all are; 0 and 1 write a row
# written before while port 0 or port 1 reads it; D writes the row of the cycle before again, with the
# inverse word, while both ports read it; - writes nothing, with a written row on WA.
PERIOD_PLAN = "WWW0D-WW1W--WW0WW-W1DWW-W0W--W1W--"
PERIOD_WORDS = (0x0000, FULL, 0x5555, 0xAAAA)


def period(seed=1):
    """Seeded writes and dual reads for the shortest-period search, laid out by PERIOD_PLAN. The row written
    in one cycle is read in the next on a port drawn at random. Judged reads are of written rows only."""
    generator = random.Random(seed)
    rows = list(range(WORDS))
    generator.shuffle(rows)
    written, cycles = [], []
    for index, kind in enumerate(PERIOD_PLAN):
        previous = cycles[-1] if cycles else None
        if kind == "D":
            cycles.append(Cycle(1, previous.wa, previous.wd ^ FULL, previous.wa, previous.wa))
            continue

        others = [row for row in written if row != previous.wa] if previous else []
        if kind == "W":
            wa = rows.pop() if rows else generator.choice(others)
        else:
            wa = generator.choice(others)
        if kind == "-":
            wd = generator.getrandbits(BITS)
        else:
            wd = generator.choice(PERIOD_WORDS) if generator.random() < 0.3 else generator.getrandbits(BITS)

        if not written:
            reads = [generator.randrange(WORDS), generator.randrange(WORDS)]
        else:
            reads = [previous.wa if previous.we else generator.choice(written), generator.choice(written)]
            if kind in "01":
                reads = [wa, reads[0]] if kind == "0" else [reads[0], wa]
            elif generator.random() < 0.5:
                reads.reverse()
        cycles.append(Cycle(int(kind != "-"), wa, wd, *reads, checked=index > 0))
        if kind != "-" and wa not in written:
            written.append(wa)
    return cycles


BENCHES = {"cycle": cycle, "checkerboard": checkerboard,
           "power": power, "model_read": model_read, "random": random_sequence, "period": period}


# START STATE

def start_pattern(seed):
    """Seeded random words that the cells hold when the supply ramp begins."""
    generator = random.Random(seed)
    return [generator.getrandbits(BITS) for _ in range(WORDS)]


def expected_reads(cycles, start):
    """(RD0, RD1) of every cycle. Reads are latched before the write, so a read of the row being written returns the old word."""
    memory, reads = list(start), []
    for cycle in cycles:
        reads.append((memory[cycle.ra0], memory[cycle.ra1]))
        if cycle.we:
            memory[cycle.wa] = cycle.wd
    return reads


def edge_ns(index, period=PERIOD_NS):
    return FIRST_EDGE_NS + index * period


def settle_ns(period=PERIOD_NS):
    """Where in a cycle of this period RD and the cells are sampled: 0.1 ns before the next edge."""
    return period - (PERIOD_NS - SETTLE_NS)
