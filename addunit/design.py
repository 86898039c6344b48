"""Design inputs: designs/NAME.toml, read and checked once for every generator."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEVICES = ("nfet", "pfet")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_1v[0-9]{2}_(m?[0-9]+)$")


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
    converter = _table(data, "converter", where)
    bits = _number(converter, "bits", where, int)
    max_units = _number(converter, "max_units", where, int)

    unit_table = _table(data, "unit", where)
    units = {}
    for device in DEVICES:
        entry = unit_table.get(device)
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: table [unit.{device}] is missing")
        units[device] = Unit(_number(entry, "w", f"{where} [unit.{device}]"),
                             _number(entry, "l", f"{where} [unit.{device}]"))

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
        if not isinstance(name, str) or not CORNER_NAME.match(name):
            raise DesignError(f"{where}: corner name {name!r} is not like tt_1v80_27")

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
