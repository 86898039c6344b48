"""ngspice runs for the sizing and the unit study, one thread and one folder for every run, and the
command line of the benches' post scripts."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from .design import DesignError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DROPPED = re.compile(r"ignored!|no such command", re.IGNORECASE)
# control lines of every deck that writes its vectors with wrdata
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]

# Start-up lines of every run, as signoff writes them into .spiceinit for sky130. The kit's
# HSPICE mode must be set before the netlist is read, so a control line is too late; it reads the
# models three times faster.
KIT_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def library(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DesignError(f"kit '{kit}' has no {path}")
    return path


def header(kit, where, title, mismatch=False):
    """Title, models and conditions of a deck at one corner."""
    section = where.process + ("_mm" if mismatch else "")
    return [f"* {title}",
            f".lib {library(kit)} {section}",
            f".temp {where.temp:g}",
            f".param vdd={where.vdd:g}"]


def run(lines, folder, name):
    """Run a deck in batch mode in its own folder, in the kit's mode; return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    # ngspice reports a failed analysis or an unknown parameter on a line starting with Error,
    # and goes on past an instance line or a command that it drops
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith("error") or DROPPED.search(line)]
    if result.returncode != 0 or errors:
        tail = log.strip().splitlines()
        detail = errors[0].strip() if errors else (tail[-1] if tail else "no output")
        raise SimulationError(f"{deck}: ngspice failed (exit {result.returncode}): {detail}")
    return log


def figures(log, names, source="ngspice output"):
    """The 'name = number' lines of a run, every named one required."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no figure {', '.join(missing)}")
    return found


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path}: ngspice wrote no data") from None
    if not lines:
        raise SimulationError(f"{path}: empty data file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    data = numpy.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def require(columns, names, source):
    """columns, which must hold every one of names."""
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"{source}: no column {', '.join(missing)}")
    return columns


def record(path, names):
    """Columns of a transient record that must hold names, with time rising at every point."""
    columns = require(table(path), ["time"] + list(names), path)
    time = columns["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not rise at every point")
    return columns


def crossing_step(x, y, level, rising, what):
    """Index of the first step of y across level in the given sense."""
    above = y >= level
    if rising:
        steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if len(steps) == 0:
        sense = "rise" if rising else "fall"
        raise SimulationError(f"{what} does not {sense} through {level:.4f} V in "
                              f"{x[0]:.4f} to {x[-1]:.4f}")
    return int(steps[0])


def crossing(x, y, level, rising, what):
    """First x at which y crosses level in the given sense, by linear interpolation."""
    i = crossing_step(x, y, level, rising, what)
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def post_main(prog, what, figures, argv=None, options=None):
    """Command line of a bench's post script. figures(folder, args) reads the run folder (default
    $SIGNOFF_DIR) and returns the lines to print; options(parser) may add arguments."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("folder", nargs="?", help=f"run folder holding {what} (default $SIGNOFF_DIR)")
    if options:
        options(parser)
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(folder), args)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
