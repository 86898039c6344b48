import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import spice
from .design import BANK, GAIN_STAGE, DesignError
from .spice import SimulationError

DESIGN = "designs/tiq_flash4.toml"
TOLERANCE = 5e-5
LEVELS = 15
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)

# port order written by the extraction
TAPS = [f"c{k}" for k in range(1, LEVELS + 1)]
OUTPUTS = [f"t{k}" for k in range(1, LEVELS + 1)]
PORTS = {BANK: ["vin"] + TAPS + ["vdd", "vss"],
         GAIN_STAGE: TAPS + OUTPUTS + ["vdd", "vss"]}


class SearchError(ValueError):
    pass


@dataclass
class Bracket:
    low: float
    high: float
    evaluations: int

    @property
    def middle(self):
        return (self.low + self.high) / 2


# BISECTION

def halvings(low, high, tolerance):
    """Halvings of high - low that bring it to the tolerance or below."""
    span, count = high - low, 0
    while span > tolerance:
        span /= 2
        count += 1
    return count


def check_interval(low, high, width, what):
    """Finite ends in rising order, and a positive tolerance or step named by what."""
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SearchError(f"the ends {low} and {high} must be finite")
    if not low < high:
        raise SearchError(f"the low end {low:.7f} V is not below the high end {high:.7f} V")
    if not (math.isfinite(width) and width > 0):
        raise SearchError(f"the {what} {width} V must be positive")


def bisect(above, low, high, tolerance, what="the output"):
    """Narrow low to high around the vin at which above(vin) turns true."""
    check_interval(low, high, tolerance, "tolerance")

    # both ends, so a bad interval is reported whole
    at_low, at_high = above(low), above(high)
    if at_low or not at_high:
        if at_low and at_high:
            state = "above half the supply at both ends"
        elif not (at_low or at_high):
            state = "below half the supply at both ends"
        else:
            state = "above half the supply at the low end and below it at the high end"
        raise SearchError(f"vin = {low:.7f} to {high:.7f} V does not bracket the rise of {what}: "
                          f"it is {state}")

    count = halvings(low, high, tolerance)
    for _ in range(count):
        middle = (low + high) / 2
        if above(middle):
            high = middle
        else:
            low = middle
    return Bracket(low, high, 2 + count)


# OPERATING POINTS

def check_ports(paths):
    """The bank and gain stage subcircuits of the netlists, with the extraction's port order."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SearchError(f"{path}: {error.strerror}") from None
        for line in text.splitlines():
            match = SUBCIRCUIT.match(line)
            if match and match.group(1).lower() in PORTS:
                found[match.group(1).lower()] = (path, match.group(2).lower().split())
    for name, ports in PORTS.items():
        if name not in found:
            raise SearchError(f"no netlist defines subcircuit {name}")
        path, listed = found[name]
        if listed != ports:
            raise SearchError(f"{path}: {name} has ports {' '.join(listed)}, not {' '.join(ports)}")


def deck(kit, where, netlists, k, vin):
    lines = spice.header(kit, where, f"t{k:02d} operating point at vin = {vin:.7f} V")
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += ["Vdd vdd 0 {vdd}",
              "Vss vss 0 0",
              f"Vin vin 0 {vin:.12g}",
              f"Xbank {' '.join(PORTS[BANK])} {BANK}",
              f"Xgain {' '.join(PORTS[GAIN_STAGE])} {GAIN_STAGE}",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              "op",
              f"let t{k:02d} = v(t{k})",
              "let supply = v(vdd)",
              f"print t{k:02d}",
              "print supply",
              ".endc"]
    return lines


class OperatingPoints:
    """Whether t(k) is at or above half the supply at a vin, each point a deck of its own."""

    def __init__(self, kit, where, netlists, k, folder):
        self.kit, self.where, self.netlists, self.k = kit, where, netlists, k
        self.folder = Path(folder)
        self.count = 0

    def __call__(self, vin):
        self.count += 1
        folder = self.folder / f"op_{self.count:03d}"
        name = f"t{self.k:02d}"
        log = spice.run(deck(self.kit, self.where, self.netlists, self.k, vin), folder, "op")
        found = spice.figures(log, [name, "supply"], f"{folder}/op")
        return found[name] >= found["supply"] / 2


# COMMAND LINE

def level_parser(prog, folder_help):
    """Arguments of a search for one transition level of the extracted bank and gain stage."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("netlists", nargs="+", metavar="NETLIST",
                        help=f"extracted netlists holding {BANK} and {GAIN_STAGE}")
    parser.add_argument("--corner", required=True, help="corner name, e.g. tt_1v80_27")
    parser.add_argument("--k", type=int, required=True, help="transition t(k), 1 to 15")
    parser.add_argument("--low", type=float, required=True, help="vin below the transition (V)")
    parser.add_argument("--high", type=float, required=True, help="vin above the transition (V)")
    parser.add_argument("--folder", required=True, help=folder_help)
    parser.add_argument("--design", default=DESIGN, help=f"design file (default {DESIGN})")
    return parser


def level_setting(args):
    """The design and corner of a level search, once its k and netlists are checked."""
    if not 1 <= args.k <= LEVELS:
        raise SearchError(f"--k {args.k} is not 1 to {LEVELS}")
    design = design_module.load(args.design)
    where = design_module.corner(args.corner)
    check_ports(args.netlists)
    return design, where


def main(argv=None):
    parser = level_parser("python -m addunit.op_search", "run folder, one op_NNN folder per point")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"width of the final interval (V, default {TOLERANCE:g})")
    args = parser.parse_args(argv)

    try:
        design, where = level_setting(args)
        points = OperatingPoints(design.kit, where, args.netlists, args.k, args.folder)
        bracket = bisect(points, args.low, args.high, args.tolerance, f"t{args.k:02d}")
    except (DesignError, SearchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    name = f"t{args.k:02d}"
    print(f"{name}_op = {bracket.middle:.7f}")
    print(f"{name}_low = {bracket.low:.7f}")
    print(f"{name}_high = {bracket.high:.7f}")
    print(f"evaluations = {bracket.evaluations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
