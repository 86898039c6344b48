"""Static transfer of the whole converter from the ramp bench's windows: missing codes,
monotonicity, DNL, INL, the hysteresis of the rising and falling transitions, and how far inside
its window each transition lies."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, post_main, record, require, table
from .codes import crossings
from .gray_code import BITS, TABLE_2
from .linearity import linearity
from .ramp_plan import WINDOW_COLUMNS, WINDOW_FILE

RECORD_FILE = "ramp.txt"
SUPPLY = "v(vdd)"
INPUT = "v(vin)"
CLOCK = "v(clk)"
OUTPUTS = [f"v(d{j})" for j in range(BITS)]
RECORD_COLUMNS = [SUPPLY, INPUT, CLOCK] + OUTPUTS
BAND = (0.2, 0.8)                   # of the supply, undecided at a capture instant
COUNT = {int(word, 2): count for count, word in TABLE_2.items()}
TRANSITIONS = 15
DIRECTIONS = {1: "rising", -1: "falling"}
EDGE_SLACK = 0.1e-9                 # between a pass's first edge in the table and in the record


@dataclass
class Sample:
    time: float                     # of the sampling edge
    vin: float                      # there
    code: int                       # count read at the next rising edge


@dataclass
class Window:
    number: int
    direction: int                  # +1 rising, -1 falling
    first: int                      # the levels first..last lie in the window
    last: int
    low: float
    high: float
    samples: list                   # in time order, from the pass's first sample

    def describe(self):
        return (f"{DIRECTIONS[self.direction]} window {self.number}, {self.low:.6f} V to "
                f"{self.high:.6f} V")


@dataclass
class Passed:
    vin: float                      # the sample where the transition is first seen
    window: Window

    @property
    def below(self):
        return self.vin - self.window.low

    @property
    def above(self):
        return self.window.high - self.vin


@dataclass
class Transfer:
    up: list                        # Passed, transition k on the rising ramp, k = 1 to 15
    down: list
    codes: set
    nonmonotonic: int

    @property
    def levels(self):
        return [(rise.vin + fall.vin) / 2 for rise, fall in zip(self.up, self.down)]

    def hysteresis(self, lsb):
        return max(abs(rise.vin - fall.vin) for rise, fall in zip(self.up, self.down)) / lsb

    def margins(self, lsb):
        """The smallest distance of a transition from each end of its window, by direction."""
        return {(name, side): min(getattr(passed, side) for passed in found) / lsb
                for name, found in (("rise", self.up), ("fall", self.down))
                for side in ("below", "above")}


# SAMPLES

def samples(columns, source):
    """Each rising clk edge but the last, with vin there and the count that d holds at the next.
    clk is held low between passes, and the output register holds d until the next edge."""
    time = columns["time"]
    vdd = float(columns[SUPPLY][0])
    if vdd <= 0:
        raise SimulationError(f"{source}: v(vdd) starts at {vdd:.4f} V")
    edges = crossings(time, columns[CLOCK], vdd / 2, True)
    if len(edges) < 2:
        raise SimulationError(f"{source}: {len(edges)} rising clk edges; a sample needs two")
    result = []
    for edge, capture in zip(edges, edges[1:]):
        word, undecided = captured(columns, capture, vdd)
        if undecided:
            j, level = undecided[0]
            raise SimulationError(f"{source}: d{j} is {level:.3f} V at the capture edge "
                                  f"{capture * 1e9:.2f} ns, between {BAND[0]} and {BAND[1]} "
                                  f"of the supply")
        result.append(Sample(float(edge), float(numpy.interp(edge, time, columns[INPUT])),
                             COUNT[word]))
    return result


def captured(columns, instant, vdd):
    """d at the instant as a word, bit j from d(j), and (j, level) of each bit inside the band."""
    word, undecided = 0, []
    for j, name in enumerate(OUTPUTS):
        level = float(numpy.interp(instant, columns["time"], columns[name]))
        if BAND[0] * vdd < level < BAND[1] * vdd:
            undecided.append((j, level))
        elif level >= BAND[1] * vdd:
            word |= 1 << j
    return word, undecided


# TRANSITIONS

def outside(k, window, source, how):
    return SimulationError(f"{source}: transition {k} lies outside the {window.describe()}: "
                           f"{how}")


def sweep(windows, direction, source):
    """The transitions of one direction, each where the ramp first passes it: on the way up the
    first sample whose count is k or more, on the way down the first whose count is below k. A
    window can pass none, where a faulty thermometer holds the count, or several at one sample,
    where a count is missing, but every transition must be passed inside a window of its
    direction, after the window's first sample."""
    found = {}
    for window in windows:
        start = window.samples[0].code
        if direction > 0:
            early = [k for k in range(1, start + 1) if k not in found]
        else:
            early = [k for k in range(TRANSITIONS, start, -1) if k not in found]
        if early:
            raise outside(early[0], window, source, f"the pass starts at count {start}, "
                                                    f"{window.samples[0].vin:.6f} V")
        for sample in window.samples[1:]:
            passed = (range(1, sample.code + 1) if direction > 0
                      else range(TRANSITIONS, sample.code, -1))
            for k in passed:
                if k not in found:
                    found[k] = Passed(sample.vin, window)
    missing = [k for k in range(1, TRANSITIONS + 1) if k not in found]
    if missing:
        raise SimulationError(f"{source}: no {DIRECTIONS[direction]} window holds transition "
                              f"{', '.join(map(str, missing))}")
    return [found[k] for k in range(1, TRANSITIONS + 1)]


def transfer(windows, source="the ramp"):
    """Transitions, codes seen and non-monotonic steps over every window. Every sample counts
    for missing codes, and every rising one, in a window or on its run-up, for monotonicity."""
    codes = {sample.code for window in windows for sample in window.samples}
    rising = [sample for window in windows if window.direction > 0 for sample in window.samples]
    nonmonotonic = sum(after.code < before.code for before, after in zip(rising, rising[1:]))
    up = sweep([window for window in windows if window.direction > 0], 1, source)
    down = sweep([window for window in windows if window.direction < 0], -1, source)
    return Transfer(up, down, codes, nonmonotonic)


# FILES

def read_windows(folder):
    """The windows in time order, each with the samples whose sampling edge lies between its
    start and the next window's."""
    folder = Path(folder)
    source = folder / WINDOW_FILE
    columns = require(table(source), WINDOW_COLUMNS, source)
    rows = []
    for row in range(len(columns["window"])):
        values = {name: float(columns[name][row]) for name in WINDOW_COLUMNS}
        number = int(round(values["window"]))
        direction = int(round(values["direction"]))
        first, last = int(round(values["first_k"])), int(round(values["last_k"]))
        low, high = values["lower"], values["upper"]
        if direction not in DIRECTIONS:
            raise SimulationError(f"{source}: window {number} has direction {direction:g}, "
                                  f"neither 1 nor -1")
        if not 1 <= first <= last <= TRANSITIONS or not low < high:
            raise SimulationError(f"{source}: window {number} holds levels {first} to {last} "
                                  f"over {low:.6f} V to {high:.6f} V")
        rows.append((values["start_time"], values["first_edge"], int(round(values["samples"])),
                     number, direction, first, last, low, high))
    rows.sort()
    directions = [row[4] for row in rows]
    if directions != sorted(directions, reverse=True) or len(set(directions)) != 2:
        raise SimulationError(f"{source}: the windows are not every rising one and then every "
                              f"falling one")
    path = folder / RECORD_FILE
    every = samples(record(path, RECORD_COLUMNS), path)
    windows = []
    for index, (start, first_edge, count, number, direction, first, last, low, high) in \
            enumerate(rows):
        stop = rows[index + 1][0] if index + 1 < len(rows) else float("inf")
        inside = [sample for sample in every if start <= sample.time < stop]
        if len(inside) != count:
            raise SimulationError(f"{path}: window {number} has {len(inside)} samples from "
                                  f"{start * 1e9:.2f} ns, where {source} plans {count}")
        if abs(inside[0].time - first_edge) > EDGE_SLACK:
            raise SimulationError(f"{path}: window {number} starts sampling at "
                                  f"{inside[0].time * 1e9:.3f} ns, where {source} plans "
                                  f"{first_edge * 1e9:.3f} ns")
        windows.append(Window(number, direction, first, last, low, high, inside))
    return windows


def report(result):
    shape = linearity(result.levels)
    margins = result.margins(shape.lsb)
    lines = [f"t{k:02d} = {level:.7f}" for k, level in enumerate(shape.thresholds, start=1)]
    lines += [f"missing_codes = {len(set(range(16)) - result.codes)}",
              f"nonmonotonic_steps = {result.nonmonotonic}",
              f"lsb_mv = {shape.lsb * 1e3:.5f}",
              f"dnl_max_lsb = {shape.dnl_max:.5f}",
              f"inl_max_lsb = {shape.inl_max:.5f}",
              f"hysteresis_lsb = {result.hysteresis(shape.lsb):.5f}"]
    lines += [f"{direction}_margin_{side}_lsb = {value:.5f}"
              for (direction, side), value in margins.items()]
    lines.append(f"window_margin_lsb = {min(margins.values()):.5f}")
    return lines


def figures(folder, args):
    return report(transfer(read_windows(folder), Path(folder) / RECORD_FILE))


def main(argv=None):
    return post_main("python -m addunit.checks.ramp", "the ramp's windows", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
