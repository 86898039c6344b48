"""Schematic netlists of the cells, written from the design inputs and apart from the layout code.

Every gate is one instance of the kit's device, so no m= or nf= is written.  Each row has an
end dummy on both sides, with all four terminals on the row's rail.
"""

import sys
from pathlib import Path

from . import design as design_module

MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
RAIL = {"nfet": "vss", "pfet": "vdd"}
GATES_PER_UNIT = 2
DUMMIES_PER_ROW = 2


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device_line(name, kind, drain, gate, source, unit):
    body = RAIL[kind]
    return f"X{name} {drain} {gate} {source} {body} {MODEL[kind]} L={_um(unit.l)} W={_um(unit.w)}"


def comparator_lines(design, mn, mp):
    name = design_module.comparator_name(mn, mp)
    lines = [f"* {name}: written by addunit/netlist.py from {design.path.as_posix()}",
             f".subckt {name} vin out vdd vss"]
    stages = (
        ("first stage", "a", {"nfet": mn, "pfet": mp}, "vin", "mid"),
        ("second stage", "b", {"nfet": 1, "pfet": 1}, "mid", "out"),
    )
    for title, tag, counts, gate, drain in stages:
        lines.append(f"* {title}")
        for kind in ("nfet", "pfet"):
            letter = kind[0]
            for index in range(counts[kind] * GATES_PER_UNIT):
                lines.append(device_line(f"{letter}{tag}{index + 1}", kind, drain, gate, RAIL[kind],
                                         design.units[kind]))
    lines.append("* end dummies")
    for kind in ("nfet", "pfet"):
        rail = RAIL[kind]
        for index in range(DUMMIES_PER_ROW):
            lines.append(device_line(f"{kind[0]}d{index + 1}", kind, rail, rail, rail, design.units[kind]))
    lines.append(".ends")
    return lines


def write_all(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for mn, mp in design.comparators:
        name = design_module.comparator_name(mn, mp)
        target = folder / f"{name}.spice"
        target.write_text("\n".join(comparator_lines(design, mn, mp)) + "\n")
        written.append(target)
    return written


def main(argv=None):
    return design_module.generator_main("python -m addunit.netlist", write_all, "NAME.spice", argv)


if __name__ == "__main__":
    sys.exit(main())
