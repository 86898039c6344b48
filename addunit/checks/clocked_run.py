"""The clocked bench: the DC levels of the extracted bank and gain stage, then twenty ramps of
the extracted converter, ten start phases 1 ns apart in each direction, run side by side as
one-thread ngspice runs, each in its own folder. Run by signoff as a command bench."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import SimulationError, run
from . import clocked

LEVELS_DECK = "benches/thresholds.sp"
RAMP_DECK = "benches/clocked.sp"
RAMP_PARAMETERS = "clocked_ramp.spice"
PERIOD = 10e-9
FIRST_EDGE = 5.05e-9                # of clk at half the supply
RUN_UP = 4 * PERIOD                 # 1 LSB at 4 samples per LSB, before T1 or T15
LEAD = 0.1e-9                       # T1 and T15 crossed this long before an edge at phase 0
PHASE_STEP = 1e-9
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def deck(path, header, netlist, title=None):
    """A bench's lines after its title, with the corner's header and the extracted cells."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such deck") from None
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path}: the first line is not a title")
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return [title or lines[0], f".include {header}", f".include {netlist}"] + lines[1:]


def start(phase):
    """Start of the ramp at this phase: at phase 0 it crosses its first level LEAD before the
    fifth sampling edge, after RUN_UP from its start level."""
    return FIRST_EDGE + 4 * PERIOD - LEAD - RUN_UP + phase * PHASE_STEP


def plan(levels):
    """(name, start level, stop level, start time) of every ramp."""
    first, last = levels[0], levels[-1]
    lsb = (last - first) / (clocked.LEVELS - 1)
    if lsb <= 0:
        raise SimulationError(f"T15 = {last:.6f} V is not above T1 = {first:.6f} V")
    ends = {"rise": (first - lsb, last + lsb), "fall": (last + lsb, first - lsb)}
    return [(clocked.ramp_name(direction, phase), *ends[direction], start(phase))
            for direction in clocked.DIRECTIONS for phase in range(clocked.PHASES)]


def parameters(v_start, v_stop, t_start):
    return [f".param v_start={v_start:.9g} v_stop={v_stop:.9g} t_start={t_start:.9g}"]


def cores():
    """Ramps at once: signoff gives every core a run of its own and counts this command as one, so
    one core is left to the deck that it runs beside the ramps."""
    return max(1, len(os.sched_getaffinity(0)) - 1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.checks.clocked_run")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once (default: one less than the cores this process may use)")
    args = parser.parse_args(argv)
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    jobs = min(args.jobs or cores(), 2 * clocked.PHASES)
    try:
        # LEVELS
        before = children_cpu()
        title = "* clocked levels: DC transfer of the extracted bank and gain stage (benches/thresholds.sp)"
        run(deck(LEVELS_DECK, header, netlist, title), folder / clocked.LEVELS_FOLDER, "run")
        levels = clocked.transfer_levels(folder / clocked.LEVELS_FOLDER, clocked.LEVELS)
        levels_cpu = children_cpu() - before

        # RAMPS
        body = deck(RAMP_DECK, header, netlist)
        ramps = plan(levels)
        for name, v_start, v_stop, t_start in ramps:
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / RAMP_PARAMETERS).write_text(
                "\n".join(parameters(v_start, v_stop, t_start)) + "\n")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {name: pool.submit(run, body, folder / name, "run")
                       for name, *_ in ramps}
        failed = []
        for name, future in futures.items():
            try:
                future.result()
            except SimulationError as error:
                failed.append(f"{name}: {error}")
        if failed:
            raise SimulationError(f"{len(failed)} of {len(ramps)} ramps failed: "
                                  + "; ".join(failed))
        ramps_cpu = children_cpu() - before - levels_cpu

        lines = clocked.figures(folder, args)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines += [f"levels_cpu_s = {levels_cpu:.1f}", f"ramps_cpu_s = {ramps_cpu:.1f}",
              f"ramps_at_once = {jobs}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
