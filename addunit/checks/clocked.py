"""Code errors of the whole converter on ramps clocked at 100 MS/s, judged against the static
codes of the DC levels, and the delay from each level's crossing to the first sample that
shows it."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, crossing, post_main, record
from .codes import crossings
from .gray_code import TABLE_2
from .linearity import transfer_levels
from .ramp import CLOCK, INPUT, RECORD_COLUMNS, SUPPLY, captured

LEVELS_FOLDER = "levels"
RECORD_FILE = "clocked.txt"
ERRORS_FILE = "clocked_errors.txt"
DELAYS_FILE = "clocked_delays.txt"
LEVELS = 15
PHASES = 10
DIRECTIONS = ("rise", "fall")
JUST_BEFORE = 0.5e-9                # a crossing this close before a sampling edge
WORDS = {count: int(word, 2) for count, word in TABLE_2.items()}


def ramp_name(direction, phase):
    return f"{direction}_{phase}"


# STATIC CODES

def static_word(levels, vin):
    """d of input vin by the back end's rule: t(k) is high from T(k) up, word line k is t(k) and
    not t(k+1), with t(16) low, and d is the OR of the selected words, 0000 where none is."""
    high = [vin >= level for level in levels] + [False]
    word = 0
    for k in range(1, len(levels) + 1):
        if high[k - 1] and not high[k]:
            word |= WORDS[k]
    return word


def words_between(levels, low, high, upper=True):
    """Every static word of an input from low to high, with high itself only where upper is
    set. The word changes only at a level and holds from it up."""
    return {static_word(levels, low)} | {static_word(levels, level) for level in levels
                                         if low < level < high or upper and level == high}


# SAMPLES

@dataclass
class Sample:
    edge: float                     # sampling edge
    low: float                      # least and greatest vin of the period that ends there
    high: float
    vin: float                      # at the edge
    word: object                    # d at the next rising edge, None where a bit is undecided


def samples(columns, source):
    """Every rising clk edge but the last, with the input range of the period that ends there
    and the word that d holds at the next edge."""
    time = columns["time"]
    vdd = float(columns[SUPPLY][0])
    if vdd <= 0:
        raise SimulationError(f"{source}: v(vdd) starts at {vdd:.4f} V")
    vin = columns[INPUT]
    edges = crossings(time, columns[CLOCK], vdd / 2, True)
    if len(edges) < 2:
        raise SimulationError(f"{source}: {len(edges)} rising clk edges; a sample needs two")
    period = float(edges[1] - edges[0])
    result = []
    for index, (edge, capture) in enumerate(zip(edges, edges[1:])):
        start = max(edges[index - 1] if index else edge - period, time[0])
        inside = vin[(time > start) & (time < edge)]
        ends = numpy.interp([start, edge], time, vin)
        seen = numpy.concatenate([inside, ends])
        word, undecided = captured(columns, capture, vdd)
        if undecided:
            word = None
        result.append(Sample(float(edge), float(seen.min()), float(seen.max()), float(ends[1]),
                             word))
    return result


# ONE RAMP

@dataclass
class Ramp:
    name: str
    rising: bool
    errors: list                    # Sample
    delays: dict                    # level k -> ns from its crossing to the first sample showing
    crossed: dict                   # level k -> time of the input's crossing
    edges: list


def shows(levels, k, rising, sample):
    """Whether the sample's word is that of an input past level k, no further than its vin."""
    level = levels[k - 1]
    if sample.word is None:
        return False
    if rising:
        return sample.vin >= level and sample.word in words_between(levels, level, sample.vin)
    return sample.vin < level and sample.word in words_between(levels, sample.vin, level,
                                                               upper=False)


def judge(levels, columns, name, rising, source):
    every = samples(columns, source)
    errors = [sample for sample in every if sample.word is None
              or sample.word not in words_between(levels, sample.low, sample.high)]
    time, vin = columns["time"], columns[INPUT]
    delays, crossed = {}, {}
    for k, level in enumerate(levels, start=1):
        when = crossing(time * 1e9, vin, level, rising, f"{source}: vin, in ns, against "
                        f"T({k}) = {level:.6f} V") * 1e-9
        crossed[k] = when
        for sample in every:
            if sample.edge >= when and shows(levels, k, rising, sample):
                delays[k] = (sample.edge - when) * 1e9
                break
    return Ramp(name, rising, errors, delays, crossed, [sample.edge for sample in every])


# EVERY RAMP

@dataclass
class Result:
    levels: list
    ramps: list

    @property
    def lsb(self):
        return (self.levels[-1] - self.levels[0]) / (LEVELS - 1)

    @property
    def code_errors(self):
        return sum(len(ramp.errors) for ramp in self.ramps)

    def delays(self, direction):
        """Each level's shortest delay over the phases of one direction; None where no phase
        showed it."""
        ramps = [ramp for ramp in self.ramps if ramp.rising == (direction == "rise")]
        result = {}
        for k in range(1, LEVELS + 1):
            found = [ramp.delays[k] for ramp in ramps if k in ramp.delays]
            result[k] = min(found) if found else None
        return result

    def slowest(self, direction):
        """(delay in ns, level) of the slowest crossing that some phase showed, and the levels
        that none showed."""
        delays = self.delays(direction)
        shown = [(delay, k) for k, delay in delays.items() if delay is not None]
        unshown = [k for k, delay in delays.items() if delay is None]
        return (max(shown) if shown else None), unshown


def just_before(ramps, k, source):
    """Fails unless some phase crosses level k no more than JUST_BEFORE ahead of an edge."""
    for ramp in ramps:
        ahead = [edge - ramp.crossed[k] for edge in ramp.edges if edge >= ramp.crossed[k]]
        if ahead and min(ahead) <= JUST_BEFORE:
            return
    direction = "rising" if ramps[0].rising else "falling"
    raise SimulationError(f"{source}: no {direction} ramp crosses T({k}) within "
                          f"{JUST_BEFORE * 1e9:g} ns before a sampling edge")


def read(folder):
    folder = Path(folder)
    levels = transfer_levels(folder / LEVELS_FOLDER, LEVELS)
    if not levels[-1] > levels[0]:
        raise SimulationError(f"{folder / LEVELS_FOLDER}: T15 = {levels[-1]:.6f} V is not above "
                              f"T1 = {levels[0]:.6f} V")
    ramps = []
    for direction in DIRECTIONS:
        group = []
        for phase in range(PHASES):
            name = ramp_name(direction, phase)
            path = folder / name / RECORD_FILE
            columns = record(path, RECORD_COLUMNS)
            group.append(judge(levels, columns, name, direction == "rise", path))
        for k in (1, LEVELS):
            just_before(group, k, folder)
        ramps += group
    return Result(levels, ramps)


# REPORT

def details(result):
    errors = ["ramp edge_ns low_v high_v word allowed"]
    for ramp in result.ramps:
        for sample in ramp.errors:
            read = "x" if sample.word is None else f"{sample.word:04b}"
            allowed = ",".join(f"{word:04b}" for word in
                               sorted(words_between(result.levels, sample.low, sample.high)))
            errors.append(f"{ramp.name} {sample.edge * 1e9:.3f} {sample.low:.6f} "
                          f"{sample.high:.6f} {read} {allowed}")
    delays = ["ramp level crossing_ns delay_ns"]
    for ramp in result.ramps:
        for k in range(1, LEVELS + 1):
            shown = f"{ramp.delays[k]:.3f}" if k in ramp.delays else "none"
            delays.append(f"{ramp.name} {k} {ramp.crossed[k] * 1e9:.3f} {shown}")
    return errors, delays


def report(result):
    lines = [f"lsb_mv = {result.lsb * 1e3:.5f}", f"code_errors = {result.code_errors}"]
    slowest = []
    unshown = 0
    for direction in DIRECTIONS:
        found, missing = result.slowest(direction)
        unshown += len(missing)
        if found:
            lines.append(f"slowest_{direction}_ns = {found[0]:.3f}")
            lines.append(f"slowest_{direction}_level = {found[1]}")
            slowest.append(found[0])
    lines.append(f"unshown_crossings = {unshown}")
    if slowest:
        lines.append(f"slowest_crossing_ns = {max(slowest):.3f}")
    return lines


def figures(folder, args):
    result = read(folder)
    errors, delays = details(result)
    (Path(folder) / ERRORS_FILE).write_text("\n".join(errors) + "\n")
    (Path(folder) / DELAYS_FILE).write_text("\n".join(delays) + "\n")
    return report(result)


def main(argv=None):
    return post_main("python -m addunit.checks.clocked", "the levels and the twenty ramps",
                     figures, argv)


if __name__ == "__main__":
    sys.exit(main())
