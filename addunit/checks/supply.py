"""Mean current drawn from vdd over whole input periods, the supply bench's post script."""

import sys
from pathlib import Path

import numpy

from ..spice import SimulationError, post_main, record, require, table

DATA_FILE = "supply.txt"
PERIOD_FILE = "supply_period.txt"
CURRENT = "i(vdd)"
WHOLE = 1e-12                       # s, how far the span may miss a whole number of periods


def mean_current(time, current, start, stop):
    """Mean of the current drawn from the source, -i, from start to stop, by the trapezoid rule
    on the record with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"the record from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
                              f"does not hold {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    x = numpy.concatenate([[start], time[inside], [stop]])
    y = numpy.interp(x, time, current)
    return -float(numpy.sum((y[1:] + y[:-1]) * numpy.diff(x)) / 2) / (stop - start)


def read(folder):
    folder = Path(folder)
    source = folder / DATA_FILE
    columns = record(source, [CURRENT])
    time = columns["time"]
    names = ("start_time", "stop_time", "input_period")
    bounds = require(table(folder / PERIOD_FILE), names, folder / PERIOD_FILE)
    start, stop, period = (float(bounds[name][0]) for name in names)
    periods = (stop - start) / period if period > 0 else 0
    if round(periods) < 1 or abs(stop - start - round(periods) * period) > WHOLE:
        raise SimulationError(f"{folder / PERIOD_FILE}: {start * 1e9:.3f} ns to "
                              f"{stop * 1e9:.3f} ns is not a whole number of input periods of "
                              f"{period * 1e9:.3f} ns")
    try:
        return mean_current(time, columns[CURRENT], start, stop)
    except SimulationError as error:
        raise SimulationError(f"{source}: {error}") from None


def figures(folder, args):
    return [f"idd_mean_ma = {read(folder) * 1e3:.5f}"]


def main(argv=None):
    return post_main("python -m addunit.checks.supply", "the supply current", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
