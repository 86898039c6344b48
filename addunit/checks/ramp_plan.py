import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, crossing, record

TRANSITIONS = 15
PERIOD = 10e-9
EDGE = 100e-12                  # clk rise and fall
STEP_LSB = 1 / 32               # input step from one sample to the next
TRAINS = 30                     # clk pulse trains in the deck, one for each pass
PWL_POINTS = 499                # most points that one alter of a PWL source takes
JUMP_AFTER = 6e-9               # from a pass's last sampling edge to the start of the move
JUMP = 1e-9
SHORTEST_GAP = 3e-9             # from the end of a move to the next sampling edge
# A comparator approaches its input about as e^(-t/lag) after a move, so after three lags the
# prediction holds within a fifth of a step at ss_1v71_m40, where one lag left a step.
RUNUP_LAGS = 3

COARSE_FILE = "ramp_coarse.txt"
PREPASS_FILE = "ramp_prepass.txt"
PREPASS_PLAN = "ramp_prepass.raw"
VIN_PLAN = "ramp_vin.raw"
CLOCK_PLAN = "ramp_clock.raw"
LEVEL_FILE = "ramp_levels.txt"
WINDOW_FILE = "ramp_windows.txt"
WINDOW_COLUMNS = ["window", "direction", "first_k", "last_k", "lower", "upper", "start_time",
                  "first_edge", "samples"]

SUPPLY = "v(vdd)"
INPUT = "v(vin)"
PROBES = [f"v(xdut.t{k})" for k in range(1, TRANSITIONS + 1)]

# The coarse pre-pass in the deck: 0.50 V to 1.10 V and back, 1.2 us each way. Its levels come
# within about 3 mV of the fine pre-pass's, which starts this far and half an LSB outside them.
COARSE_MARGIN = 6e-3


# PRE-PASS RECORDS

@dataclass
class Level:
    k: int                      # comparator
    rise: float                 # vin where tk rises through half the supply
    fall: float                 # and where it falls back
    rise_slope: float           # of vin there, V/s
    fall_slope: float

    @property
    def level(self):
        return (self.rise + self.fall) / 2

    @property
    def lag(self):
        """Delay of tk behind vin that puts the two crossings this far apart."""
        return (self.rise - self.fall) / (self.rise_slope + self.fall_slope)


def _slope(time, vin, at):
    i = int(numpy.clip(numpy.searchsorted(time, at) - 1, 0, len(time) - 2))
    return float((vin[i + 1] - vin[i]) / (time[i + 1] - time[i]))


def levels(path):
    """The rising and falling crossing of t1 to t15 on a triangle of vin with clk low."""
    columns = record(path, [SUPPLY, INPUT] + PROBES)
    time, vin = columns["time"], columns[INPUT]
    supply = float(columns[SUPPLY][0])
    if supply <= 0:
        raise SimulationError(f"{path}: v(vdd) starts at {supply:.4f} V")
    found = []
    for k, probe in enumerate(PROBES, start=1):
        wave = columns[probe]
        rise_time = crossing(time, wave, supply / 2, True, f"{path}: t{k}")
        after = time >= rise_time
        fall_time = crossing(time[after], wave[after], supply / 2, False,
                             f"{path}: t{k} after it rises at {rise_time * 1e9:.2f} ns")
        up = _slope(time, vin, rise_time)
        down = -_slope(time, vin, fall_time)
        if up <= 0 or down <= 0:
            raise SimulationError(f"{path}: t{k} rises at {rise_time * 1e9:.2f} ns and falls at "
                                  f"{fall_time * 1e9:.2f} ns, where vin does not rise and fall")
        found.append(Level(k, float(numpy.interp(rise_time, time, vin)),
                           float(numpy.interp(fall_time, time, vin)), up, down))
    return found


def lsb_of(found):
    middle = sorted(level.level for level in found)
    lsb = (middle[-1] - middle[0]) / (TRANSITIONS - 1)
    if lsb <= 0:
        raise SimulationError(f"the levels span {lsb * 1e3:.4f} mV an LSB")
    return lsb


# FINE PRE-PASS

def prepass_points(coarse):
    """vin of the fine pre-pass: a triangle at 1/32 LSB a clock period from COARSE_MARGIN and
    half an LSB below the lowest coarse level to as far above the highest."""
    lsb = lsb_of(coarse)
    middle = [level.level for level in coarse]
    low = min(middle) - lsb / 2 - COARSE_MARGIN
    high = max(middle) + lsb / 2 + COARSE_MARGIN
    slope = lsb * STEP_LSB / PERIOD
    start = 100e-9
    turn = start + (high - low) / slope
    return [0.0, low, start, low, turn, high, 2 * turn - start, low]


# WINDOWS

@dataclass
class Window:
    direction: int              # +1 rising, -1 falling
    first: int                  # sorted levels first..last, 1 to 15
    last: int
    start: float                # first sample's vin
    samples: int                # at one step apart, in the direction of the pass

    def end(self, step):
        return self.start + self.direction * (self.samples - 1) * step

    def bounds(self, step):
        return tuple(sorted((self.start, self.end(step))))


@dataclass
class Plan:
    levels: list                # Level, in rising order of the level
    lsb: float
    lag: float                  # the corner's largest, at least zero
    runup: float                # from the end of each move to the pass's first sample
    windows: list               # in the order the ramp passes them

    @property
    def step(self):
        return self.lsb * STEP_LSB

    @property
    def slope(self):
        return self.step / PERIOD


def predicted(level, direction, slope):
    """Where the lag moves a transition on a ramp of this slope, and where the first sample past
    it lies on average, half a step on."""
    shift = level.lag * slope
    return level.level + direction * (shift + slope * PERIOD / 2)


def windows(levels_found, error_lsb):
    """Each direction's window around the predicted transition, holding error_lsb and one step on
    either side, on a grid of samples one step apart. Windows of one direction that overlap, or
    lie closer than the run-up before the second, merge."""
    ordered = sorted(levels_found, key=lambda level: level.level)
    lsb = lsb_of(ordered)
    step = lsb * STEP_LSB
    slope = step / PERIOD
    lag = max(0.0, max(level.lag for level in ordered))
    runup = max(RUNUP_LAGS * lag, SHORTEST_GAP)
    reach = error_lsb * lsb + step
    count = max(2, math.ceil(2 * reach / step - 1e-9) + 1)
    gap = slope * (JUMP_AFTER + JUMP + runup)

    result = []
    for direction in (1, -1):
        # each window as (start, end, transition) in the direction of the pass
        spans = []
        for index, level in enumerate(ordered, start=1):
            place = predicted(level, direction, slope)
            spans.append((place - direction * reach, place + direction * reach, index))
        spans.sort(key=lambda span: direction * span[0])
        passes = []
        for start, end, index in spans:
            if passes and direction * (start - passes[-1][1]) <= gap:
                before = passes[-1]
                passes[-1] = (before[0], end if direction * (end - before[1]) > 0 else before[1],
                              before[2] | {index})
            else:
                passes.append((start, end, {index}))
        for start, end, held in passes:
            samples = max(count, math.ceil(direction * (end - start) / step - 1e-9) + 1)
            result.append(Window(direction, min(held), max(held), start, samples))
    return Plan(ordered, lsb, lag, runup, result)


# SCHEDULE

@dataclass
class Schedule:
    points: list                # vin PWL as time, value pairs
    trains: list                # clk trains as (delay, pulses)
    rows: list                  # window table
    stop: float


def schedule(plan):
    """vin and clk for the ramp. vin runs at one step a period through each window, clocked at
    every sample, and moves between windows in JUMP with clk held low. Before a window's first
    sample it runs up at the same slope for plan.runup. One more pulse after the last window
    reads the last sample."""
    step, slope = plan.step, plan.slope
    first = plan.windows[0]
    edge = plan.runup + SHORTEST_GAP
    points = [0.0, first.start - first.direction * slope * edge]
    trains = []
    rows = []
    start_time = 0.0
    for number, window in enumerate(plan.windows, start=1):
        direction = window.direction
        last_edge = edge + (window.samples - 1) * PERIOD
        points += [edge, window.start, last_edge, window.end(step)]
        pulses = window.samples + (1 if number == len(plan.windows) else 0)
        trains.append((edge - EDGE / 2, pulses))
        low, high = window.bounds(step)
        rows.append([number, direction, window.first, window.last, low, high, start_time, edge,
                     window.samples])
        move = last_edge + JUMP_AFTER
        points += [move, window.end(step) + direction * slope * JUMP_AFTER]
        if number < len(plan.windows):
            following = plan.windows[number]
            arrive = move + JUMP
            start_time = move + JUMP / 2
            edge = arrive + plan.runup
            points += [arrive, following.start - following.direction * slope * plan.runup]
    stop = last_edge + PERIOD + 5e-9
    points += [stop, points[-1]]
    if len(points) // 2 > PWL_POINTS:
        raise SimulationError(f"the ramp needs {len(points) // 2} points of vin, more than the "
                              f"{PWL_POINTS} that one alter takes")
    if len(trains) > TRAINS:
        raise SimulationError(f"the ramp needs {len(trains)} clk trains, more than the deck's "
                              f"{TRAINS}")
    return Schedule(points, trains, rows, stop)


# FILES

def write_raw(path, name, values):
    """values as one vector of an ASCII raw file, which ngspice's load reads."""
    lines = ["Title: ramp plan", "Date: none", f"Plotname: {name}", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(values)}", "Variables:",
             "\t0\tindex\tnotype", f"\t1\t{name}\tnotype", "Values:"]
    for index, value in enumerate(values):
        lines += [f" {index}\t{index}", f"\t{value:.12g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def plan_prepass(folder):
    folder = Path(folder)
    write_raw(folder / PREPASS_PLAN, "points", prepass_points(levels(folder / COARSE_FILE)))


def plan_ramp(folder, error_lsb):
    folder = Path(folder)
    plan = windows(levels(folder / PREPASS_FILE), error_lsb)
    write_plan(folder, plan, schedule(plan))


def write_plan(folder, plan, timing):
    folder = Path(folder)
    write_table(folder / LEVEL_FILE, ["transition", "level", "rise", "fall", "lag"],
                [[k, level.level, level.rise, level.fall, level.lag]
                 for k, level in enumerate(plan.levels, start=1)])
    write_table(folder / WINDOW_FILE, WINDOW_COLUMNS, timing.rows)
    delays = [delay for delay, _ in timing.trains] + [1.0] * (TRAINS - len(timing.trains))
    pulses = [count for _, count in timing.trains] + [1] * (TRAINS - len(timing.trains))
    write_raw(folder / CLOCK_PLAN, "delays", delays + pulses)
    write_raw(folder / VIN_PLAN, "points", timing.points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.checks.ramp_plan")
    parser.add_argument("step", choices=["prepass", "ramp"])
    parser.add_argument("folder", help="run folder holding the pre-pass records")
    parser.add_argument("--error-lsb", type=float,
                        help="the pre-pass's error, held on either side of each transition")
    args = parser.parse_args(argv)
    if args.step == "ramp" and args.error_lsb is None:
        parser.error("the ramp's windows need --error-lsb")
    if args.error_lsb is not None and args.error_lsb < 0:
        parser.error(f"--error-lsb {args.error_lsb} is negative")
    try:
        if args.step == "prepass":
            plan_prepass(args.folder)
        else:
            plan_ramp(args.folder, args.error_lsb)
    except SimulationError as error:
        # ngspice shows this in its log, and the load that follows fails and voids the run
        print(f"Error: ramp plan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
