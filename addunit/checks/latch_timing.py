import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice import SimulationError, post_main

TRIALS_FILE = "latch_trials.txt"
DELAY_FILE = "clk_to_w.txt"
TRIALS_HEADER = ("latch", "edge", "edge_fs", "l_v", "vdd_v")
DELAY_HEADER = ("latch", "edge", "delay_ns")
LATCHES = 15
EDGES = ("rise", "fall")
BRACKET_FS = 1
PERIOD_FS = 10_000_000      # one clock period, beyond any trial's edge
WHOLE = re.compile(r"[+-]?[0-9]+")


# READING

def real(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def whole(low, high):
    def convert(text):
        if not WHOLE.fullmatch(text):
            raise ValueError(f"{text!r} is not a whole number")
        value = int(text)
        if not low <= value <= high:
            raise ValueError(f"{value} is outside {low} to {high}")
        return value
    return convert


def word(choices):
    def convert(text):
        if text not in choices:
            raise ValueError(f"{text!r} is not one of {', '.join(choices)}")
        return text
    return convert


def rows(path, header, columns):
    """Line numbers and converted values of every data row of a bench's text file, under a first
    line that must be exactly the header. Blank lines are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such file, the bench wrote none") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: cannot be read ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty file")
    number, names = lines[0]
    if names != list(header):
        raise SimulationError(f"{path}:{number}: header {' '.join(names)!r} is not "
                              f"{' '.join(header)!r}")
    result = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        values = []
        for name, convert, field in zip(header, columns, fields):
            try:
                values.append(convert(field))
            except ValueError as error:
                raise SimulationError(f"{path}:{number}: {name} {error}") from None
        result.append((number, values))
    if not result:
        raise SimulationError(f"{path}: no data rows")
    return result


def group_order(key):
    latch, edge = key
    return latch, EDGES.index(edge)


# BISECTION

@dataclass
class Boundary:
    latch: int
    edge: str
    captured_fs: int        # latest t edge that l captured
    missed_fs: int          # earliest t edge that l missed

    @property
    def captured_ns(self):
        return self.captured_fs * 1e-6

    @property
    def setup_ns(self):
        return -self.captured_fs * 1e-6

    @property
    def hold_ns(self):
        return self.missed_fs * 1e-6


def _lines(trials):
    numbers = sorted(line for _, _, line in trials)
    if len(numbers) == 1:
        return f"line {numbers[0]}"
    return f"lines {numbers[0]} to {numbers[-1]}"


def _boundary(path, latch, edge, trials, bracket_fs):
    name = f"latch {latch} {edge}"
    captured = [trial for trial in trials if trial[1]]
    missed = [trial for trial in trials if not trial[1]]
    if not captured:
        raise SimulationError(f"{path}: {name}: the t edge never shows at l in {len(trials)} "
                              f"trials ({_lines(trials)})")
    if not missed:
        raise SimulationError(f"{path}: {name}: l captured in every one of {len(trials)} trials "
                              f"({_lines(trials)}), so the bisection does not bracket the boundary")
    latest, _, latest_line = max(captured)
    earliest, _, earliest_line = min(missed)
    if latest >= earliest:
        raise SimulationError(f"{path}:{latest_line}: {name} captured the edge at {latest} fs "
                              f"but missed it at {earliest} fs on line {earliest_line}, so "
                              f"capture is not monotonic in the edge time")
    if earliest - latest > bracket_fs:
        raise SimulationError(f"{path}:{latest_line}: {name} is bracketed by {latest} fs and "
                              f"{earliest} fs on line {earliest_line}, {earliest - latest} fs apart "
                              f"against {bracket_fs} fs, so the bisection did not close")
    return Boundary(latch, edge, latest, earliest)


def boundaries(path, bracket_fs=BRACKET_FS):
    """The capture boundary of every (latch, edge) group of a trials file, by group. The edges
    are whole femtoseconds from the rising clk edge."""
    path = Path(path)
    groups = {}
    columns = (whole(1, LATCHES), word(EDGES), whole(-PERIOD_FS, PERIOD_FS), real, real)
    for line, (latch, edge, edge_fs, level, vdd) in rows(path, TRIALS_HEADER, columns):
        if vdd <= 0:
            raise SimulationError(f"{path}:{line}: supply {vdd:g} V is not above zero")
        half = vdd / 2
        if level == half:
            raise SimulationError(f"{path}:{line}: l({latch}) at {level:g} V sits at half the "
                                  f"supply, so the trial is undecided")
        captured = level > half if edge == "rise" else level < half
        groups.setdefault((latch, edge), []).append((edge_fs, captured, line))
    return {key: _boundary(path, *key, groups[key], bracket_fs)
            for key in sorted(groups, key=group_order)}


# CLOCK TO WORD LINE

def delays(path):
    """The largest delay from the falling clk edge to w of every (latch, edge) group, by group."""
    path = Path(path)
    found = {}
    columns = (whole(1, LATCHES), word(EDGES), real)
    for line, (latch, edge, delay) in rows(path, DELAY_HEADER, columns):
        if delay <= 0:
            raise SimulationError(f"{path}:{line}: latch {latch} {edge} delay {delay:g} ns is not "
                                  f"after the falling clk edge, so w moved before the clock")
        found[latch, edge] = max(delay, found.get((latch, edge), delay))
    return {key: found[key] for key in sorted(found, key=group_order)}


@dataclass
class Timing:
    boundaries: dict
    delays: dict

    @property
    def setup_ns(self):
        return max(boundary.setup_ns for boundary in self.boundaries.values())

    @property
    def hold_ns(self):
        return max(boundary.hold_ns for boundary in self.boundaries.values())

    @property
    def clk_to_w_ns(self):
        return max(self.delays.values())


def timing(folder):
    folder = Path(folder)
    return Timing(boundaries(folder / TRIALS_FILE), delays(folder / DELAY_FILE))


def report(result):
    lines = [f"setup_ns = {result.setup_ns:.6f}",
             f"hold_ns = {result.hold_ns:.6f}",
             f"clk_to_w_ns = {result.clk_to_w_ns:.6f}"]
    for (latch, edge), boundary in result.boundaries.items():
        lines += [f"setup_ns_l{latch:02d}_{edge} = {boundary.setup_ns:.6f}",
                  f"hold_ns_l{latch:02d}_{edge} = {boundary.hold_ns:.6f}"]
    for (latch, edge), delay in result.delays.items():
        lines.append(f"clk_to_w_ns_l{latch:02d}_{edge} = {delay:.6f}")
    return lines


def figures(folder, args):
    return report(timing(folder))


def main(argv=None):
    return post_main("python -m addunit.checks.latch_timing", "the trials", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
