"""Static linearity of the converter from its transition levels T1 to T15, and the thresholds
bench's post script, which reads those levels off the DC transfer of t1 to t15."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, crossing, crossing_step, post_main, table

DATA_FILE = "thresholds.txt"            # full-scale sweep
STEP_FILE = "thresholds_s{k}.txt"       # 0.5 mV sweep inside the 2 mV step that holds transition k
WINDOW_FILE = "thresholds_t{k}.txt"     # 0.1 mV sweep inside the 0.5 mV step that holds it
FINE_STEP = 1e-4                        # the widest step around a crossing, in volts
SAME_POINT = 1e-9                       # sweep points of two files closer than this are one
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


def _column(path, name):
    """vin and one column of a sweep file, checked as the full-scale sweep is."""
    columns = table(path)
    _levels(columns, [], path)
    if name not in columns:
        raise SimulationError(f"{path}: no column {name}")
    return columns[SWEEP], columns[name]


def transfer_levels(folder, count):
    """T1 to T(count), each from the points around its transition: the full-scale step that holds
    it, the 0.5 mV sweep inside that step and the 0.1 mV sweep inside the 0.5 mV step that holds
    it. The two points on either side of the crossing must lie 0.1 mV apart at most, and the
    crossing must agree with the full-scale sweep's to within one of its steps."""
    folder = Path(folder)
    source = folder / DATA_FILE
    names = [f"v(t{k})" for k in range(1, count + 1)]
    full = table(source)
    rough, step = _levels(full, names, source)
    half = float(full["v(vdd)"][0]) / 2
    levels = []
    for k, (name, estimate) in enumerate(zip(names, rough), start=1):
        coarse_path = folder / STEP_FILE.format(k=k)
        fine_path = folder / WINDOW_FILE.format(k=k)
        coarse_vin, coarse_wave = _column(coarse_path, name)
        fine_vin, fine_wave = _column(fine_path, name)

        # the full-scale points on either side of the 0.5 mV sweep
        below = int(numpy.searchsorted(full[SWEEP], coarse_vin[0] - SAME_POINT)) - 1
        above = int(numpy.searchsorted(full[SWEEP], coarse_vin[-1] + SAME_POINT))
        ends = [index for index in (below, above) if 0 <= index < len(full[SWEEP])]
        vin = numpy.concatenate([full[SWEEP][ends], coarse_vin, fine_vin])
        wave = numpy.concatenate([full[name][ends], coarse_wave, fine_wave])
        order = numpy.argsort(vin, kind="stable")
        vin, wave = vin[order], wave[order]
        keep = numpy.concatenate([[True], numpy.diff(vin) > SAME_POINT])
        vin, wave = vin[keep], wave[keep]

        where = f"{fine_path} with {coarse_path.name} and {source.name}"
        first = crossing_step(vin, wave, half, True, f"{where}: {name}")
        level = crossing(vin[first:first + 2], wave[first:first + 2], half, True, where)
        gap = vin[first + 1] - vin[first]
        if gap > FINE_STEP + STEP_ROUNDING:
            raise SimulationError(f"{where}: the points around the crossing of t{k} lie "
                                  f"{gap * 1e3:.4f} mV apart, more than {FINE_STEP * 1e3:.1f} mV")
        if abs(level - estimate) > step:
            raise SimulationError(f"{where}: t{k} crosses at {level:.6f} V, but at "
                                  f"{estimate:.6f} V in {source}")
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
