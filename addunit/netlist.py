"""Schematic netlists of the cells, written from the design inputs and apart from the layout code.

Every gate is one instance of the kit's device, so no m= or nf= is written.  Each row has an
end dummy on both sides, of the row's own size, with all four terminals on the row's rail.
A minimum second stage sits in rows of its own, so it brings two more dummies per device kind.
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
        ("first stage", "a", {"nfet": mn, "pfet": mp}, "vin", "mid", design.units),
        ("second stage", "b", {"nfet": 1, "pfet": 1}, "mid", "out", design.second_stage),
    )
    for title, tag, counts, gate, drain, sizes in stages:
        lines.append(f"* {title}")
        for kind in ("nfet", "pfet"):
            letter = kind[0]
            for index in range(counts[kind] * GATES_PER_UNIT):
                lines.append(device_line(f"{letter}{tag}{index + 1}", kind, drain, gate, RAIL[kind],
                                         sizes[kind]))

    # a unit second stage shares the first-stage rows and their dummies
    rows = [design.units]
    if design.second_stage_size != "unit":
        rows.append(design.second_stage)
    lines.append("* end dummies")
    for kind in ("nfet", "pfet"):
        rail = RAIL[kind]
        sizes = [row[kind] for row in rows for _ in range(DUMMIES_PER_ROW)]
        for index, size in enumerate(sizes):
            lines.append(device_line(f"{kind[0]}d{index + 1}", kind, rail, rail, rail, size))
    lines.append(".ends")
    return lines


def bank_lines(design):
    """The bank with every comparator's subcircuit before it, comparator k driving ck."""
    outputs = " ".join(f"c{k}" for k in range(1, len(design.comparators) + 1))
    lines = [f"* {design_module.BANK}: written by addunit/netlist.py from {design.path.as_posix()}"]
    for mn, mp in dict.fromkeys(design.comparators):
        lines += comparator_lines(design, mn, mp)[1:]
    lines.append(f".subckt {design_module.BANK} vin {outputs} vdd vss")
    for k, (mn, mp) in enumerate(design.comparators, start=1):
        lines.append(f"Xk{k} vin c{k} vdd vss {design_module.comparator_name(mn, mp)}")
    lines.append(".ends")
    return lines


def gain_stage_lines(design):
    """Two minimum inverters for each comparator: ck to gk to tk, so tk is high when vin is above T(k)."""
    count = len(design.comparators)
    inputs = " ".join(f"c{k}" for k in range(1, count + 1))
    outputs = " ".join(f"t{k}" for k in range(1, count + 1))
    minimum = design_module.Unit(design_module.MIN_WIDTH, design_module.MIN_LENGTH)
    lines = [f"* {design_module.GAIN_STAGE}: written by addunit/netlist.py from {design.path.as_posix()}",
             f".subckt {design_module.GAIN_STAGE} {inputs} {outputs} vdd vss"]
    for k in range(1, count + 1):
        for stage, (gate, drain) in enumerate(((f"c{k}", f"g{k}"), (f"g{k}", f"t{k}")), start=1):
            for kind in ("nfet", "pfet"):
                lines.append(device_line(f"{kind[0]}{stage}_{k}", kind, drain, gate, RAIL[kind], minimum))
    lines.append(".ends")
    return lines


def _pair(name, drain, gate, size, sources=("vss", "vdd")):
    """One nfet and one pfet on the same gate, each from its own source."""
    return [device_line(f"n{name}", "nfet", drain, gate, sources[0], design_module.Unit(size.wn, size.ln)),
            device_line(f"p{name}", "pfet", drain, gate, sources[1], design_module.Unit(size.wp, size.lp))]


def _latch(tag, data, node, bar, loop):
    """A pass gate from data into node while clk is low, and node held through its inverter bar
    and a clocked inverter back while clk is high. ck and ckb are the cell's buffered phases."""
    n_loop = design_module.Unit(loop.wn, loop.ln)
    p_loop = design_module.Unit(loop.wp, loop.lp)
    return ([device_line(f"nt{tag}", "nfet", node, "ckb", data, n_loop),
             device_line(f"pt{tag}", "pfet", node, "ck", data, p_loop),
             device_line(f"nf{tag}", "nfet", node, bar, f"x{tag}", n_loop),
             device_line(f"nc{tag}", "nfet", f"x{tag}", "ck", "vss", n_loop),
             device_line(f"pf{tag}", "pfet", node, bar, f"y{tag}", p_loop),
             device_line(f"pc{tag}", "pfet", f"y{tag}", "ckb", "vdd", p_loop)]
            + _pair(f"i{tag}", bar, node, loop))


def _clock_buffer(stages):
    """Inverters of four gates each from clk, the last two giving ckb and ck."""
    nets = ["clk"] + [f"c{index}" for index in range(1, stages - 1)] + ["ckb", "ck"]
    lines = ["* clock buffer"]
    for stage, (gate, drain) in enumerate(zip(nets, nets[1:]), start=1):
        for finger in "abcd":
            lines += _pair(f"c{stage}{finger}", drain, gate, design_module.CLOCK_BUFFER)
    return lines


def thermo_latch_lines(design):
    """A latch for each bit, transparent while clk is low, from tk into lk."""
    count = len(design.comparators)
    inputs = " ".join(f"t{k}" for k in range(1, count + 1))
    outputs = " ".join(f"l{k}" for k in range(1, count + 1))
    lines = [f"* {design_module.LATCH}: written by addunit/netlist.py from {design.path.as_posix()}",
             f".subckt {design_module.LATCH} clk {inputs} {outputs} vdd vss"]
    lines += _clock_buffer(2)
    for k in range(1, count + 1):
        lines.append(f"* bit {k}")
        lines += _latch(k, f"t{k}", f"l{k}", f"lb{k}", design_module.LATCH_LOOP)
    lines.append(".ends")
    return lines


def onehot_gen_lines(design):
    """Word line wk = rk AND s(k+1), with s(16) high. sk comes from the only reader of lk, an
    inverter skewed low, and rk is its complement, so no word line reads a latch node."""
    count = len(design.comparators)
    inputs = " ".join(f"l{k}" for k in range(1, count + 1))
    outputs = " ".join(f"w{k}" for k in range(1, count + 1))
    nand = design_module.WORD_NAND
    n_nand = design_module.Unit(nand.wn, nand.ln)
    p_nand = design_module.Unit(nand.wp, nand.lp)
    lines = [f"* {design_module.ONEHOT}: written by addunit/netlist.py from {design.path.as_posix()}",
             f".subckt {design_module.ONEHOT} {inputs} {outputs} vdd vss"]
    for k in range(1, count + 1):
        above = f"s{k + 1}" if k < count else "vdd"
        lines.append(f"* word {k}")
        lines += _pair(f"s{k}", f"s{k}", f"l{k}", design_module.LATCH_READER)
        lines += _pair(f"r{k}", f"r{k}", f"s{k}", design_module.COMPLEMENT)
        lines += [device_line(f"na{k}", "nfet", f"m{k}", above, "vss", n_nand),
                  device_line(f"nb{k}", "nfet", f"wb{k}", f"r{k}", f"m{k}", n_nand),
                  device_line(f"pa{k}", "pfet", f"wb{k}", above, "vdd", p_nand),
                  device_line(f"pb{k}", "pfet", f"wb{k}", f"r{k}", "vdd", p_nand)]
        lines += _pair(f"o{k}", f"w{k}", f"wb{k}", design_module.WORD_DRIVER)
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
    for name, lines in ((design_module.BANK, bank_lines(design)),
                        (design_module.GAIN_STAGE, gain_stage_lines(design)),
                        (design_module.LATCH, thermo_latch_lines(design)),
                        (design_module.ONEHOT, onehot_gen_lines(design))):
        target = folder / f"{name}.spice"
        target.write_text("\n".join(lines) + "\n")
        written.append(target)
    return written


def main(argv=None):
    return design_module.generator_main("python -m addunit.netlist", write_all, "NAME.spice", argv)


if __name__ == "__main__":
    sys.exit(main())
