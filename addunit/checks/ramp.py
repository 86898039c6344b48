"""Static transfer of the whole converter from the ramp bench's windows: missing codes,
monotonicity, DNL, INL and the hysteresis of the rising and falling transitions."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, post_main, record, require, table
from .codes import crossings
from .gray_code import BITS, TABLE_2
from .linearity import linearity

WINDOW_FILE = "ramp_windows.txt"
RECORD_FILE = "ramp.txt"
SUPPLY = "v(vdd)"
INPUT = "v(vin)"
CLOCK = "v(clk)"
OUTPUTS = [f"v(d{j})" for j in range(BITS)]
RECORD_COLUMNS = [SUPPLY, INPUT, CLOCK] + OUTPUTS
WINDOW_COLUMNS = ["window", "first_k", "last_k", "lower", "upper", "start_time", "turn_time"]
BAND = (0.2, 0.8)                   # of the supply, undecided at a capture instant
COUNT = {int(word, 2): count for count, word in TABLE_2.items()}
TRANSITIONS = 15


@dataclass
class Sample:
    time: float                     # of the sampling edge
    vin: float                      # there
    code: int                       # count read at the next rising edge


@dataclass
class Window:
    first: int                      # transitions first..last lie in the window
    last: int
    low: float
    high: float
    rising: list                    # samples in time order
    falling: list


@dataclass
class Transfer:
    up: list                        # transition k on the rising ramp, k = 1 to 15
    down: list
    codes: set
    nonmonotonic: int

    @property
    def levels(self):
        return [(rise + fall) / 2 for rise, fall in zip(self.up, self.down)]

    def hysteresis(self, lsb):
        return max(abs(rise - fall) for rise, fall in zip(self.up, self.down)) / lsb


# SAMPLES

def samples(columns, source):
    """Each rising clk edge but the last, with vin there and the count that d holds at the next."""
    time = columns["time"]
    vdd = float(columns[SUPPLY][0])
    if vdd <= 0:
        raise SimulationError(f"{source}: v(vdd) starts at {vdd:.4f} V")
    edges = crossings(time, columns[CLOCK], vdd / 2, True)
    if len(edges) < 2:
        raise SimulationError(f"{source}: {len(edges)} rising clk edges; a sample needs two")
    result = []
    for edge, capture in zip(edges, edges[1:]):
        word = 0
        for j, name in enumerate(OUTPUTS):
            level = float(numpy.interp(capture, time, columns[name]))
            if BAND[0] * vdd < level < BAND[1] * vdd:
                raise SimulationError(f"{source}: d{j} is {level:.3f} V at the capture edge "
                                      f"{capture * 1e9:.2f} ns, between {BAND[0]} and {BAND[1]} "
                                      f"of the supply")
            if level >= BAND[1] * vdd:
                word |= 1 << j
        result.append(Sample(float(edge), float(numpy.interp(edge, time, columns[INPUT])),
                             COUNT[word]))
    return result


def passes(inside, turn, source):
    """The samples of one window split at the turn of vin, as (rising, falling). The last sample
    before the turn ends one ramp and starts the other."""
    before = [sample for sample in inside if sample.time <= turn]
    after = [sample for sample in inside if sample.time > turn]
    if len(before) < 2 or not after:
        raise SimulationError(f"{source}: {len(before)} samples before its turn and {len(after)} "
                              f"after; the window is empty")
    after = before[-1:] + after
    if before[-1].vin > after[-1].vin:
        return before, after
    if before[-1].vin < after[-1].vin:
        return after, before
    raise SimulationError(f"{source}: vin does not move at its turn")


# TRANSITIONS

def from_turn(ramp, rising):
    """A ramp from its lowest point on the way up, or from its highest on the way down."""
    vin = [sample.vin for sample in ramp]
    return ramp[vin.index(min(vin) if rising else max(vin)):]


def outside(k, window, source, how):
    return SimulationError(f"{source}: transition {k} lies outside the window {window.low:.6f} V "
                           f"to {window.high:.6f} V: {how}")


def window_transitions(window, found, count, source):
    """The transitions that a window passes for the first time, each as the vin of the first
    sample past it on the rising and on the falling ramp. A window can pass none, where a faulty
    thermometer holds the count, or several at one sample, where a count is missing."""
    rising = from_turn(window.rising, True)
    falling = from_turn(window.falling, False)
    start = rising[0].code
    early = [k for k in range(1, start + 1) if k not in found]
    if early:
        raise outside(early[0], window, source, f"the rising ramp starts at count {start}")
    up = {}
    for sample in rising:
        for k in range(start + 1, sample.code + 1):
            if k not in up and k not in found:
                if sample.vin <= window.low:
                    raise outside(k, window, source, f"the rising ramp passes it at "
                                                     f"{sample.vin:.6f} V")
                up[k] = sample.vin
    top, bottom = falling[0].code, falling[-1].code
    stray = sorted(set(range(bottom + 1, top + 1)) ^ set(up))
    if stray:
        raise outside(stray[0], window, source, f"the falling ramp goes from count {top} to "
                                                f"{bottom}, and the rising ramp passes "
                                                f"{', '.join(map(str, sorted(up))) or 'none'}")
    down = {}
    for sample in falling:
        for k in up:
            if k not in down and sample.code < k:
                if sample.vin >= window.high:
                    raise outside(k, window, source, f"the falling ramp passes it at "
                                                     f"{sample.vin:.6f} V")
                down[k] = sample.vin
    return up, down


def transfer(windows, count=TRANSITIONS):
    """Transitions, codes seen and non-monotonic steps over every window, in rising order."""
    up = {}
    down = {}
    codes = set()
    nonmonotonic = 0
    for source, window in windows:
        for sample in window.rising + window.falling:
            codes.add(sample.code)
        for before, after in zip(window.rising, window.rising[1:]):
            if after.code < before.code:
                nonmonotonic += 1
        rises, falls = window_transitions(window, up, count, source)
        up.update(rises)
        down.update(falls)
    missing = [k for k in range(1, count + 1) if k not in up]
    if missing:
        raise SimulationError(f"no window holds transition {', '.join(map(str, missing))}")
    order = range(1, count + 1)
    return Transfer([up[k] for k in order], [down[k] for k in order], codes, nonmonotonic)


# FILES

def read_windows(folder):
    """The windows in time order, each with the samples whose sampling edge lies between its
    start and the next window's."""
    folder = Path(folder)
    source = folder / WINDOW_FILE
    columns = require(table(source), WINDOW_COLUMNS, source)
    rows = []
    for row in range(len(columns["window"])):
        number = int(round(columns["window"][row]))
        first = int(round(columns["first_k"][row]))
        last = int(round(columns["last_k"][row]))
        low, high = float(columns["lower"][row]), float(columns["upper"][row])
        if not 1 <= first <= last <= TRANSITIONS or not low < high:
            raise SimulationError(f"{source}: window {number} holds transitions {first} to "
                                  f"{last} over {low:.6f} V to {high:.6f} V")
        start, turn = float(columns["start_time"][row]), float(columns["turn_time"][row])
        rows.append((start, turn, number, first, last, low, high))
    rows.sort()
    path = folder / RECORD_FILE
    every = samples(record(path, RECORD_COLUMNS), path)
    windows = []
    for index, (start, turn, number, first, last, low, high) in enumerate(rows):
        stop = rows[index + 1][0] if index + 1 < len(rows) else float("inf")
        inside = [sample for sample in every if start <= sample.time < stop]
        where = f"{path}, window {number}"
        if not start < turn < stop:
            raise SimulationError(f"{source}: window {number} turns at {turn * 1e9:.2f} ns, "
                                  f"outside its own time")
        rising, falling = passes(inside, turn, where)
        windows.append((where, Window(first, last, low, high, rising, falling)))
    return windows


def report(result):
    shape = linearity(result.levels)
    lines = [f"t{k:02d} = {level:.7f}" for k, level in enumerate(shape.thresholds, start=1)]
    lines += [f"missing_codes = {len(set(range(16)) - result.codes)}",
              f"nonmonotonic_steps = {result.nonmonotonic}",
              f"lsb_mv = {shape.lsb * 1e3:.5f}",
              f"dnl_max_lsb = {shape.dnl_max:.5f}",
              f"inl_max_lsb = {shape.inl_max:.5f}",
              f"hysteresis_lsb = {result.hysteresis(shape.lsb):.5f}"]
    return lines


def figures(folder, args):
    return report(transfer(read_windows(folder)))


def main(argv=None):
    return post_main("python -m addunit.checks.ramp", "the ramp's windows", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
