import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice import SimulationError, crossing, post_main, record
from .gray_code import BITS, COUNTS, TABLE_2

DATA_FILE = "codes.txt"
SUPPLY = "v(vdd)"
CLOCK = "v(clk)"
OWN_CLOCK = "v(xrom.ck)"            # the flip-flops' buffered clock inside the ROM
BIT_LINES = [f"v(xrom.bl{j})" for j in range(BITS)]
OUTPUTS = [f"v(d{j})" for j in range(BITS)]
COLUMNS = ["time", SUPPLY, CLOCK, OWN_CLOCK] + BIT_LINES + OUTPUTS
BAND = 0.1                          # of the supply
STABLE = 1e-9                       # d must hold this long before its capture edge


def ns(seconds):
    return f"{seconds * 1e9:.4f}"


def crossings(x, y, level, rising):
    """Every x at which y crosses level in the given sense, by linear interpolation."""
    above = y >= level
    if rising:
        steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    return numpy.array([crossing(x[i:i + 2], y[i:i + 2], level, rising, "") for i in steps])


# WAVEFORMS

@dataclass
class Run:
    source: Path
    time: numpy.ndarray
    columns: dict
    vdd: float
    rises: numpy.ndarray            # every rising clk edge
    falls: list                     # falling edge n, after rising edge n, for every count

    def level(self, name, t):
        return float(numpy.interp(t, self.time, self.columns[name]))

    def bit(self, j, t):
        return int(self.level(OUTPUTS[j], t) > self.vdd / 2)


def load(path):
    """The bench's waveforms with the clk edges that sample and capture counts 0 to 15."""
    path = Path(path)
    columns = record(path, COLUMNS)
    time = columns["time"]
    vdd = float(columns[SUPPLY][0])
    if vdd <= 0:
        raise SimulationError(f"{path}: v(vdd) starts at {vdd:.4f} V")

    half = vdd / 2
    rises = crossings(time, columns[CLOCK], half, True)
    needed = len(COUNTS) + 1
    if len(rises) < needed:
        raise SimulationError(f"{path}: clk rises through {half:.4f} V {len(rises)} times, but "
                              f"counts 0 to {COUNTS[-1]} need {needed} rising edges")
    downs = crossings(time, columns[CLOCK], half, False)
    falls = []
    for n in COUNTS:
        later = downs[downs > rises[n]]
        if not len(later):
            raise SimulationError(f"{path}: clk does not fall after rising edge {n} at "
                                  f"{ns(rises[n])} ns")
        falls.append(float(later[0]))
    return Run(path, time, columns, vdd, rises, falls)


# CODES

@dataclass
class Miss:
    count: int
    read: str
    expected: str
    reasons: list

    def line(self):
        why = "".join(f", {reason}" for reason in self.reasons)
        return f"# count {self.count}: read {self.read}, expected {self.expected}{why}"


def code_errors(run):
    """Counts whose word d3 d2 d1 d0 at the capture edge, rising edge n + 1, is not Table 2's, has
    a bit within 10% of the supply of mid-supply, or has a bit crossing mid-supply in the last ns
    before that edge."""
    half, band = run.vdd / 2, BAND * run.vdd
    toggles = [numpy.concatenate([crossings(run.time, run.columns[name], half, rising)
                                  for rising in (True, False)]) for name in OUTPUTS]
    misses = []
    for n in COUNTS:
        capture = float(run.rises[n + 1])
        levels = [run.level(name, capture) for name in OUTPUTS]
        read = "".join("1" if levels[j] > half else "0" for j in reversed(range(BITS)))
        reasons = [f"d{j} undecided at {levels[j]:.3f} V" for j in range(BITS)
                   if abs(levels[j] - half) <= band]
        for j in range(BITS):
            late = toggles[j][(toggles[j] >= capture - STABLE) & (toggles[j] <= capture)]
            if len(late):
                reasons.append(f"d{j} crosses mid-supply at {ns(late[-1])} ns, within "
                               f"{STABLE * 1e9:g} ns of the capture edge")
        if read != TABLE_2[n] or reasons:
            misses.append(Miss(n, read, TABLE_2[n], reasons))
    return misses


# TIMING

def clock_to_q(run):
    """Delay from falling clk edge n to the last time each d bit changing there enters 10% of the
    supply of its new rail before the capture edge, by (count, bit), in seconds."""
    band = BAND * run.vdd
    delays = {}
    for n in COUNTS:
        before = run.falls[0] if n == 0 else float(run.rises[n])
        capture = float(run.rises[n + 1])
        for j, name in enumerate(OUTPUTS):
            old, new = run.bit(j, before), run.bit(j, capture)
            if old == new:
                continue
            where = f"{run.source}: count {n}: d{j}"
            target = run.vdd - band if new else band
            final = run.level(name, capture)
            if not (final >= target if new else final < target):
                raise SimulationError(f"{where} is at {final:.3f} V at rising edge {n + 1}, not "
                                      f"within {band:.3f} V of {run.vdd if new else 0:g} V, so it "
                                      f"has not settled by the capture edge")
            entries = crossings(run.time, run.columns[name], target, bool(new))
            entries = entries[entries <= capture]
            if not len(entries) or entries[-1] <= run.falls[n]:
                raise SimulationError(f"{where} reaches {target:.3f} V before falling edge {n} at "
                                      f"{ns(run.falls[n])} ns")
            delays[n, j] = float(entries[-1]) - run.falls[n]
    if not delays:
        raise SimulationError(f"{run.source}: no d bit changes in counts 0 to {COUNTS[-1]}, so the "
                              f"bench does not step the count")
    return delays


def precharge_gaps(run):
    """Time from the flip-flops' own clock edge after falling clk edge n to the first bit line
    that was discharged at that edge rising past 10% of the supply, by count, in seconds."""
    half, low = run.vdd / 2, BAND * run.vdd
    own = crossings(run.time, run.columns[OWN_CLOCK], half, False)
    recoveries = [crossings(run.time, run.columns[name], low, True) for name in BIT_LINES]
    gaps = {}
    for n in COUNTS:
        capture = float(run.rises[n + 1])
        later = own[(own > run.falls[n]) & (own < capture)]
        if not len(later):
            raise SimulationError(f"{run.source}: xrom.ck does not fall through {half:.4f} V "
                                  f"between falling edge {n} and rising edge {n + 1}")
        edge = float(later[0])
        ends = []
        for j, name in enumerate(BIT_LINES):
            if run.level(name, edge) >= low:
                continue
            rise = recoveries[j][recoveries[j] > edge]
            if not len(rise) or rise[0] >= capture:
                raise SimulationError(f"{run.source}: count {n}: bl{j} is discharged at the "
                                      f"flip-flops' edge at {ns(edge)} ns and does not rise past "
                                      f"{low:.3f} V before rising edge {n + 1}")
            ends.append(float(rise[0]))
        if ends:
            gaps[n] = min(ends) - edge
    if not gaps:
        raise SimulationError(f"{run.source}: no bit line is below {low:.3f} V at the flip-flops' "
                              f"edge of any count, so the ROM never evaluates")
    return gaps


# REPORT

def report(misses, delays, gaps):
    slowest = max(delays, key=delays.get)
    closest = min(gaps, key=gaps.get)
    lines = [f"code_errors = {len(misses)}",
             f"t_cq_ns = {ns(delays[slowest])}",
             f"precharge_gap_ns = {ns(gaps[closest])}"]
    lines += [miss.line() for miss in misses]
    for j in range(BITS):
        own = {n: delay for (n, bit), delay in delays.items() if bit == j}
        if own:
            n = max(own, key=own.get)
            lines.append(f"# t_cq d{j}: {ns(own[n])} ns at falling edge {n}")
    lines.append(f"# smallest precharge gap at falling edge {closest}")
    return lines


def figures(folder, args):
    run = load(folder / DATA_FILE)
    return report(code_errors(run), clock_to_q(run), precharge_gaps(run))


def main(argv=None):
    return post_main("python -m addunit.checks.codes", "codes.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
