"""Capacitance on one net of an extracted cell: the wiring capacitors that extraction put on it,
the same total again from an ngspice AC run of those capacitors alone, and the whole small-signal
input capacitance with the devices, at chosen DC levels of the net."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import design as design_module
from . import spice
from .design import DesignError
from .spice import SimulationError

FREQUENCY = 1e6            # Hz; far below any pole of the bank, so the current is all capacitive
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise SimulationError(f"{where}: {text!r} is not a capacitance")
    number, unit = match.groups()
    unit = unit.lower().removesuffix("f") if len(unit) > 1 else unit.lower()
    if unit and unit not in SUFFIX:
        raise SimulationError(f"{where}: unknown unit in {text!r}")
    return float(number) * SUFFIX.get(unit, 1.0)


def read(path):
    """The ports of the netlist's subcircuit and its capacitors as (node, node, farads)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such netlist") from None

    # continuation lines join the line before them
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, capacitors = None, []
    for number, line in lines:
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise SimulationError(f"{where}: a second subcircuit; one cell per netlist")
            ports = fields[2:]
        elif fields[0][0] in "cC":
            if len(fields) < 4:
                raise SimulationError(f"{where}: capacitor line without two nodes and a value")
            capacitors.append((fields[1], fields[2], value(fields[3], where)))
    if ports is None:
        raise SimulationError(f"{path}: no .subckt line")
    if not capacitors:
        raise SimulationError(f"{path}: no capacitor lines")
    return ports, capacitors


def on_node(capacitors, node):
    """Capacitance from node to each other net, in farads; a net with no capacitor is an error."""
    found = {}
    for first, second, farads in capacitors:
        if node in (first, second) and first != second:
            other = second if first == node else first
            found[other] = found.get(other, 0.0) + farads
    if not found:
        raise SimulationError(f"no capacitor on {node}")
    return found


def _ac(lines, folder, name, source):
    """Capacitance seen by an AC source of 1 V, from the imaginary part of its current."""
    lines = lines + [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let farads = -imag(i({source})) / (2 * pi * {FREQUENCY:g})",
                     "print farads", ".endc"]
    log = spice.run(lines, folder, name)
    return spice.figures(log, ["farads"], f"{folder}/{name}.out")["farads"]


def wiring_by_ac(capacitors, node, folder):
    """Second simulation of the wiring figure: the capacitors alone, every other net grounded."""
    nets = sorted({n for first, second, _ in capacitors for n in (first, second)} - {"0", node})
    lines = [f"* wiring capacitance on {node}: capacitors only"]
    lines += [f"C{index} {first} {second} {farads!r}" for index, (first, second, farads) in enumerate(capacitors)]
    lines += [f"Vg{index} {net} 0 0" for index, net in enumerate(nets)]
    lines.append(f"Vprobe {node} 0 dc 0 ac 1")
    return _ac(lines, folder, "wiring", "Vprobe")


def with_devices(path, ports, node, kit, where, level, folder):
    """Input capacitance with the devices, the net held at level volts and the supplies grounded
    for AC."""
    cell = Path(path).name.removesuffix(".spice")
    supplies = {"vdd": "{vdd}", "vss": "0"}
    lines = spice.header(kit, where, f"input capacitance of {cell} at {node} = {level:g} V")
    lines.append(f".include {Path(path).resolve()}")
    for port in ports:
        if port in supplies:
            lines.append(f"V{port} {port} 0 {supplies[port]}")
    lines.append(f"Vprobe {node} 0 dc {level:g} ac 1")
    lines.append(f"Xcell {' '.join(ports)} {cell}")
    return _ac(lines, folder, f"input_{level:g}".replace(".", "p"), "Vprobe")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.capacitance")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/CELL.spice")
    parser.add_argument("node")
    parser.add_argument("folder", help="run folder for the ngspice decks")
    parser.add_argument("--design", default="designs/tiq_flash4.toml")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--at", default="0,0.75,1.8", help="DC levels of the net, V, for the device run")
    args = parser.parse_args(argv)
    try:
        design = design_module.load(args.design)
        where = design_module.corner(args.corner)
        levels = [float(text) for text in args.at.split(",")]
        ports, capacitors = read(args.netlist)
        if args.node not in ports:
            raise SimulationError(f"{args.netlist}: {args.node} is not a port of the cell")
        wiring = on_node(capacitors, args.node)
        folder = Path(args.folder)
        by_ac = wiring_by_ac(capacitors, args.node, folder)
        inputs = [with_devices(args.netlist, ports, args.node, design.kit, where, level, folder)
                  for level in levels]
    except (DesignError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = sum(wiring.values())
    for other, farads in sorted(wiring.items(), key=lambda item: -item[1])[:5]:
        print(f"* to {other}: {farads * 1e15:.2f} fF")
    print(f"wiring_ff = {total * 1e15:.2f}")
    print(f"wiring_ac_ff = {by_ac * 1e15:.2f}")
    for level, farads in zip(levels, inputs):
        print(f"input_ff_at_{level:g}v".replace(".", "p") + f" = {farads * 1e15:.1f}")
    if not math.isclose(total, by_ac, rel_tol=1e-3):
        print(f"error: the AC run gives {by_ac * 1e15:.2f} fF against {total * 1e15:.2f} fF summed",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
