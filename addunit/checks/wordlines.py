import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice import SimulationError, post_main
from .latch_timing import (EDGES, LATCHES, TRIALS_FILE, boundaries, group_order, real, rows,
                           whole, word)

LEVELS_FILE = "wordline_levels.txt"
LEVELS_HEADER = ("latch", "edge", "offset_fs", "instant", "vdd_v") + tuple(
    f"w{k}" for k in range(1, LATCHES + 1))
INSTANTS = ("evaluate", "clk_fall")
OFFSETS_FS = (-10000, -1000, -100, -10, -1, 0, 1, 10, 100, 1000, 10000)
OFFSET_ROUNDING_FS = 1e-3
LOW = 0.2               # of the supply
HIGH = 0.8


@dataclass
class Sample:
    latch: int
    edge: str
    offset_fs: int
    instant: str
    vdd: float
    levels: list        # w1 to w15 in volts
    line: int = 0


def _names(lines):
    return " ".join(f"w{k}" for k in sorted(lines)) or "none"


def valid_sets(latch):
    """Word lines that may be high when the other bits read count latch-1 or count latch."""
    below = {latch - 1} if latch > 1 else set()
    return [below, {latch}]


def fault(sample):
    """What is wrong with the word lines of one sample, or None."""
    low, high = LOW * sample.vdd, HIGH * sample.vdd
    undecided = [(k, level) for k, level in enumerate(sample.levels, start=1)
                 if low <= level <= high]
    selected = {k for k, level in enumerate(sample.levels, start=1) if level > high}
    valid = valid_sets(sample.latch)
    problems = []
    if undecided:
        problems.append(", ".join(f"w{k} at {level:.3f} V" for k, level in undecided)
                        + f" between {low:.3f} and {high:.3f} V")
    if selected not in valid:
        problems.append(f"high {_names(selected)}, expected {' or '.join(map(_names, valid))}")
    return "; ".join(problems) or None


# READING

def _offset(path, line, value):
    for offset in OFFSETS_FS:
        if abs(value - offset) <= OFFSET_ROUNDING_FS:
            return offset
    raise SimulationError(f"{path}:{line}: offset {value:g} fs is not on the grid "
                          f"{', '.join(map(str, OFFSETS_FS))} fs")


def samples(path):
    """Every sample of a levels file, checked to fill the offset grid at both instants for each
    (latch, edge) group present."""
    path = Path(path)
    columns = (whole(1, LATCHES), word(EDGES), real, word(INSTANTS), real) + (real,) * LATCHES
    found = []
    seen = {}
    for line, values in rows(path, LEVELS_HEADER, columns):
        latch, edge, offset, instant, vdd = values[:5]
        if vdd <= 0:
            raise SimulationError(f"{path}:{line}: supply {vdd:g} V is not above zero")
        offset = _offset(path, line, offset)
        key = (latch, edge, offset, instant)
        if key in seen:
            raise SimulationError(f"{path}:{line}: latch {latch} {edge} offset {offset} fs at "
                                  f"{instant} repeats line {seen[key]}")
        seen[key] = line
        found.append(Sample(latch, edge, offset, instant, vdd, values[5:], line))

    for latch, edge in sorted({(sample.latch, sample.edge) for sample in found}, key=group_order):
        missing = [f"{offset} fs at {instant}" for offset in OFFSETS_FS for instant in INSTANTS
                   if (latch, edge, offset, instant) not in seen]
        if missing:
            raise SimulationError(f"{path}: latch {latch} {edge} has no run for "
                                  f"{', '.join(missing)}")
    return found


# RESULT

@dataclass
class Wordlines:
    samples: list
    faults: list        # (sample, what is wrong)
    boundaries: dict


def _groups(keys):
    return ", ".join(f"latch {latch} {edge}" for latch, edge in sorted(keys, key=group_order))


def wordlines(folder, bounds=None):
    """The word-line samples of a run folder against its bisection's boundaries, which are read
    from its trials file unless given."""
    folder = Path(folder)
    levels_path, trials_path = folder / LEVELS_FILE, folder / TRIALS_FILE
    found = samples(levels_path)
    if bounds is None:
        bounds = boundaries(trials_path)

    groups = {(sample.latch, sample.edge) for sample in found}
    if groups != set(bounds):
        detail = []
        if set(bounds) - groups:
            detail.append(f"{trials_path} has {_groups(set(bounds) - groups)}")
        if groups - set(bounds):
            detail.append(f"{levels_path} has {_groups(groups - set(bounds))}")
        raise SimulationError(f"the groups of the two files differ: {' and '.join(detail)} "
                              f"alone")

    faults = [(sample, fault(sample)) for sample in found]
    return Wordlines(found, [(sample, text) for sample, text in faults if text], bounds)


def report(result):
    lines = [f"wordline_errors = {len(result.faults)}",
             f"wordline_instants = {len(result.samples)}"]
    for (latch, edge), boundary in result.boundaries.items():
        lines.append(f"boundary_ns_l{latch:02d}_{edge} = {boundary.captured_ns:.9f}")
    # Diagnostics go to stdout as comments because signoff reads only the name = number lines.
    for sample, text in result.faults:
        lines.append(f"# latch {sample.latch} {sample.edge} offset {sample.offset_fs} fs "
                     f"{sample.instant}: {text}")
    return lines


def figures(folder, args):
    return report(wordlines(folder))


def main(argv=None):
    return post_main("python -m addunit.checks.wordlines", "the levels", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
