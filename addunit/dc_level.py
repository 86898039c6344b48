"""One transition level of the extracted bank and gain stage by a plain DC sweep of vin, run through
spice.run as the sizing's decks are."""

import sys
from pathlib import Path

from . import spice
from .design import BANK, GAIN_STAGE, DesignError
from .op_search import PORTS, SearchError, check_interval, level_parser, level_setting
from .spice import SimulationError

STEP = 2e-5          # V
MAX_POINTS = 5001    # a sweep longer than this is refused rather than left to run


def points(low, high, step):
    """Number of DC points from low to high; the span must be a whole number of steps."""
    check_interval(low, high, step, "step")
    steps = (high - low) / step
    count = round(steps) + 1
    if abs(steps - round(steps)) > 1e-6:
        raise SearchError(f"{low:.7f} to {high:.7f} V is not a whole number of {step:g} V steps")
    if count > MAX_POINTS:
        raise SearchError(f"{count} points from {low:.7f} to {high:.7f} V; at most {MAX_POINTS}")
    return count


def deck(kit, where, netlists, k, low, high, step):
    lines = spice.header(kit, where, f"t{k:02d} by a DC sweep of vin from {low:.7f} to {high:.7f} V")
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += ["Vdd vdd 0 {vdd}",
              "Vss vss 0 0",
              "Vin vin 0 0",
              f"Xbank {' '.join(PORTS[BANK])} {BANK}",
              f"Xgain {' '.join(PORTS[GAIN_STAGE])} {GAIN_STAGE}"]
    lines += spice.CONTROL
    lines += [f"dc vin {low:.9g} {high:.9g} {step:.9g}",
              f"wrdata sweep.txt v(vdd) v(t{k})",
              ".endc"]
    return lines


def level(data, k, what):
    """vin at which t(k) rises through half the supply; the sweep must start below and end above."""
    missing = [name for name in ("v-sweep", "v(vdd)", f"v(t{k})") if name not in data]
    if missing:
        raise SimulationError(f"{what}: no column {', '.join(missing)}")
    vin, out = data["v-sweep"], data[f"v(t{k})"]
    half = data["v(vdd)"][0] / 2
    if out[0] >= half or out[-1] < half:
        state = "above" if out[0] >= half else "below"
        end = "start" if out[0] >= half else "end"
        raise SearchError(f"{what}: t{k:02d} is {state} half the supply at the {end} of the sweep, "
                          f"{vin[0]:.7f} to {vin[-1]:.7f} V")
    return spice.crossing(vin, out, half, True, f"{what}: t{k:02d}")


def sweep(kit, where, netlists, k, low, high, step, folder):
    count = points(low, high, step)
    spice.run(deck(kit, where, netlists, k, low, high, step), folder, "sweep")
    data = spice.table(Path(folder) / "sweep.txt")
    if len(data["v-sweep"]) != count:
        raise SimulationError(f"{folder}/sweep.txt: {len(data['v-sweep'])} points, not {count}")
    return level(data, k, f"{folder}/sweep")


def main(argv=None):
    parser = level_parser("python -m addunit.dc_level", "run folder")
    parser.add_argument("--step", type=float, default=STEP, help=f"DC step (V, default {STEP:g})")
    args = parser.parse_args(argv)

    try:
        design, where = level_setting(args)
        found = sweep(design.kit, where, args.netlists, args.k, args.low, args.high, args.step,
                      args.folder)
    except (DesignError, SearchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"t{args.k:02d}_dc = {found:.7f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
