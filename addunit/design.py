"""Design inputs: designs/NAME.toml, read and checked once for every generator."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layers import RULES

DEVICES = ("nfet", "pfet")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_1v([0-9]{2})_(m?[0-9]+)$")
BUILT_BITS = (4,)

# Kit bounds on the 1.8 V devices. The gate length and width are the rules poly.1a and
# difftap.2. The supply bound is the largest VDS and VGS at which the SkyWater SKY130 PDK
# documentation (Device Details, sections 1.8V NMOS FET and 1.8V PMOS FET) calls the SPICE
# models valid.
MIN_LENGTH = RULES["poly.1a"]
MIN_WIDTH = RULES["difftap.2"]
MAX_SUPPLY = 1.95


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    w: float
    l: float


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    vdd: float
    bits: int
    max_units: int
    units: dict
    comparators: tuple
    corners: tuple

    def comparator_cells(self):
        return [comparator_name(mn, mp) for mn, mp in self.comparators]


def comparator_name(mn, mp):
    return f"tiq_comp_n{mn}p{mp}"


def _number(table, key, where, kind=float):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' is not a number: {value!r}")
    if kind is int and value != int(value):
        raise DesignError(f"{where}: '{key}' is not a whole number: {value!r}")
    if value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive: {value!r}")
    return kind(value)


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: table [{key}] is missing")
    return value


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    where = str(path)

    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise DesignError(f"{where}: 'kit' is missing")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    if not (Path(root) / kit / "libs.tech").is_dir():
        raise DesignError(f"{where}: kit '{kit}' is not installed under {root}")

    vdd = _number(_table(data, "supply", where), "vdd", where)
    if vdd > MAX_SUPPLY:
        raise DesignError(f"{where} [supply]: vdd = {vdd} V is above the {MAX_SUPPLY} V "
                          "that the kit's 1.8 V devices are modelled for")
    converter = _table(data, "converter", where)
    bits = _number(converter, "bits", where, int)
    if bits not in BUILT_BITS:
        raise DesignError(f"{where} [converter]: bits = {bits} is not built; only "
                          f"{', '.join(map(str, BUILT_BITS))} bits can be generated")
    max_units = _number(converter, "max_units", where, int)

    unit_table = _table(data, "unit", where)
    units = {}
    for device in DEVICES:
        entry = unit_table.get(device)
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: table [unit.{device}] is missing")
        table = f"{where} [unit.{device}]"
        w = _number(entry, "w", table)
        l = _number(entry, "l", table)
        if l <= MIN_LENGTH:
            raise DesignError(f"{table}: l = {l} um is at or below the kit's minimum gate length "
                              f"of {MIN_LENGTH} um, and the unit must be longer")
        if w < MIN_WIDTH:
            raise DesignError(f"{table}: w = {w} um is below the kit's minimum transistor width "
                              f"of {MIN_WIDTH} um")
        units[device] = Unit(w, l)

    sizes = _table(data, "comparators", where).get("sizes")
    if not isinstance(sizes, list) or not sizes:
        raise DesignError(f"{where}: [comparators] sizes is missing")
    comparators = []
    for pair in sizes:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in pair)):
            raise DesignError(f"{where}: comparator size {pair!r} is not a pair of unit counts")
        mn, mp = pair
        if not (1 <= mn <= max_units and 1 <= mp <= max_units):
            raise DesignError(f"{where}: comparator size {pair!r} is outside 1 to {max_units} units")
        comparators.append((mn, mp))
    if len(set(comparators)) != len(comparators):
        raise DesignError(f"{where}: a comparator size is listed twice")

    names = _table(data, "corners", where).get("names")
    if not isinstance(names, list) or not names:
        raise DesignError(f"{where}: [corners] names is missing")
    for name in names:
        match = CORNER_NAME.match(name) if isinstance(name, str) else None
        if not match:
            raise DesignError(f"{where}: corner name {name!r} is not like tt_1v80_27")
        if 1 + int(match.group(2)) / 100 > MAX_SUPPLY:
            raise DesignError(f"{where} [corners]: {name} runs above the {MAX_SUPPLY} V "
                              "that the kit's 1.8 V devices are modelled for")

    return Design(path, kit, vdd, bits, max_units, units, tuple(comparators), tuple(names))


def generator_main(prog, write_all, what, argv=None):
    """Command line of a generator: read the design, write one file for each cell."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("design", help="designs/NAME.toml")
    parser.add_argument("folder", help=f"output folder, one {what} for each cell")
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in write_all(design, args.folder):
        print(path)
    return 0
