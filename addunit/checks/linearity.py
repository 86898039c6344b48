"""Static linearity of the converter from its transition levels T1 to T15, and the thresholds
bench's post script, which reads those levels off the DC transfer of t1 to t15."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, crossing, post_main, table

DATA_FILE = "thresholds.txt"            # full-scale sweep
WINDOW_FILE = "thresholds_t{k}.txt"     # fine sweep around transition k
FINE_STEP = 1e-4                        # the fine sweeps' largest step, in volts
# ngspice writes each sweep point with 10 digits, so a 0.1 mV step may read a little long.
STEP_ROUNDING = 1e-9
SWEEP = "v-sweep"
WITHIN_LSB = 0.9
# A DNL that lands on 0.9 LSB from rounding in the subtraction still counts as within.
ROUNDING_LSB = 1e-9


def within_0p9(dnl_max):
    return 1 if dnl_max <= WITHIN_LSB + ROUNDING_LSB else 0


@dataclass
class Linearity:
    thresholds: list
    lsb: float
    dnl: list
    inl: list

    @property
    def dnl_max(self):
        return max(abs(value) for value in self.dnl)

    @property
    def inl_max(self):
        return max(abs(value) for value in self.inl)

    @property
    def dnl_within(self):
        return within_0p9(self.dnl_max)


def linearity(thresholds):
    """DNL and INL against the end-point line, in LSB, from T1 to T(n) in volts."""
    levels = [float(value) for value in thresholds]
    if len(levels) < 3:
        raise ValueError(f"{len(levels)} transition levels; at least 3 are needed")
    if not all(numpy.isfinite(levels)):
        raise ValueError("a transition level is not a number")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise ValueError(f"the last transition {levels[-1]:.6f} V is not above the first "
                         f"{levels[0]:.6f} V")
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(levels, levels[1:])]
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    return Linearity(levels, lsb, dnl, inl)


def _levels(columns, names, source):
    """The vin at which each named column first rises through half the supply."""
    for name in (SWEEP, "v(vdd)"):
        if name not in columns:
            raise SimulationError(f"{source}: no column {name}")
    vin = columns[SWEEP]
    if len(vin) < 2 or numpy.any(numpy.diff(vin) <= 0):
        raise SimulationError(f"{source}: the sweep of vin does not rise at every step")
    half = float(columns["v(vdd)"][0]) / 2
    levels = []
    for name in names:
        if name not in columns:
            raise SimulationError(f"{source}: no column {name}")
        levels.append(crossing(vin, columns[name], half, True, f"{source}: {name}"))
    return levels, float(numpy.max(numpy.diff(vin)))


def transfer_levels(folder, count):
    """T1 to T(count) from the fine sweep around each transition, which must step by 0.1 mV at
    most and agree with the full-scale sweep to within one of its steps."""
    folder = Path(folder)
    source = folder / DATA_FILE
    names = [f"v(t{k})" for k in range(1, count + 1)]
    rough, step = _levels(table(source), names, source)
    levels = []
    for k, (name, estimate) in enumerate(zip(names, rough), start=1):
        window = folder / WINDOW_FILE.format(k=k)
        (level,), fine = _levels(table(window), [name], window)
        if fine > FINE_STEP + STEP_ROUNDING:
            raise SimulationError(f"{window}: the sweep steps by {fine * 1e3:.4f} mV, more than "
                                  f"{FINE_STEP * 1e3:.1f} mV")
        if abs(level - estimate) > step:
            raise SimulationError(f"{window}: t{k} crosses at {level:.6f} V, but at {estimate:.6f} V "
                                  f"in {source}")
        levels.append(level)
    return levels


def report(result):
    lines = [f"t{k:02d} = {level:.7f}" for k, level in enumerate(result.thresholds, start=1)]
    lines += [f"lsb_mv = {result.lsb * 1e3:.5f}",
              f"dnl_max_lsb = {result.dnl_max:.5f}",
              f"inl_max_lsb = {result.inl_max:.5f}",
              f"dnl_within_0p9 = {result.dnl_within}"]
    return lines


def figures(folder, args):
    return report(linearity(transfer_levels(folder, args.count)))


def main(argv=None):
    def count(parser):
        parser.add_argument("--count", type=int, default=15, help="transitions t1 to t(count)")

    return post_main("python -m addunit.checks.linearity", "the sweeps", figures, argv, count)


if __name__ == "__main__":
    sys.exit(main())
