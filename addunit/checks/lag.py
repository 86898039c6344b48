import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice import SimulationError, post_main
from .latch_timing import EDGES, real, rows, whole, word

CROSSINGS_FILE = "lag_crossings.txt"
HEADER = ("bit", "edge", "vin_ns", "t_ns")
BITS = 15


def lags(path, bits=BITS):
    """Delay from vin crossing T(k) to t(k) crossing half the supply, in ns, for every bit 1 to
    bits and both ramp directions, by (bit, edge)."""
    if bits < 1:
        raise ValueError(f"{bits} bits; at least 1 is needed")
    path = Path(path)
    found = {}
    seen = {}
    columns = (whole(1, bits), word(EDGES), real, real)
    for line, (bit, edge, vin_ns, t_ns) in rows(path, HEADER, columns):
        if (bit, edge) in seen:
            raise SimulationError(f"{path}:{line}: t{bit} {edge} repeats line {seen[bit, edge]}")
        seen[bit, edge] = line
        lag = t_ns - vin_ns
        if lag <= 0:
            raise SimulationError(f"{path}:{line}: t{bit} {edge} crosses at {t_ns:.6f} ns, not "
                                  f"after vin reached T({bit}) at {vin_ns:.6f} ns, so t moved "
                                  f"before vin reached the threshold")
        found[bit, edge] = lag

    keys = [(bit, edge) for bit in range(1, bits + 1) for edge in EDGES]
    missing = [f"t{bit} {edge}" for bit, edge in keys if (bit, edge) not in found]
    if missing:
        raise SimulationError(f"{path}: no crossing for {', '.join(missing)}")
    return {key: found[key] for key in keys}


@dataclass
class Lag:
    bit: int
    edge: str
    lag_ns: float


def worst(found, edges=EDGES):
    """The largest lag over the given edges; the lower bit wins a tie."""
    return max((Lag(bit, edge, lag) for (bit, edge), lag in found.items() if edge in edges),
               key=lambda item: (item.lag_ns, -item.bit))


def report(found):
    largest = worst(found)
    lines = [f"lag_max_ns = {largest.lag_ns:.6f}",
             f"lag_rise_max_ns = {worst(found, ('rise',)).lag_ns:.6f}",
             f"lag_fall_max_ns = {worst(found, ('fall',)).lag_ns:.6f}",
             f"lag_worst_bit = {largest.bit}"]
    lines += [f"lag_ns_t{bit:02d}_{edge} = {lag:.6f}" for (bit, edge), lag in found.items()]
    return lines


def figures(folder, args):
    return report(lags(folder / CROSSINGS_FILE, args.bits))


def main(argv=None):
    def bits(parser):
        parser.add_argument("--bits", type=int, default=BITS, help="thermometer bits t1 to t(bits)")

    return post_main("python -m addunit.checks.lag", "the crossings", figures, argv, bits)


if __name__ == "__main__":
    sys.exit(main())
