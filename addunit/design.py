"""Design inputs: designs/NAME.toml, read and checked once for every generator."""

import argparse
import csv
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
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

# The minimum second stage is one two-gate unit at the kit's smallest width and length, so
# its row ends on source strips like every other row.
SECOND_STAGES = ("unit", "minimum")
SIZING_COLUMNS = ["k", "mn", "mp", "threshold_v", "sigma_mv", "sigma_lsb"]


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    w: float
    l: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner(name):
    match = CORNER_NAME.match(name) if isinstance(name, str) else None
    if not match:
        raise DesignError(f"corner name {name!r} is not like tt_1v80_27")
    process, centivolts, temp = match.groups()
    temp = -float(temp[1:]) if temp.startswith("m") else float(temp)
    return Corner(name, process, 1 + int(centivolts) / 100, temp)


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    vdd: float
    bits: int
    max_units: int
    ratio_units: int
    units: dict
    second_stage_size: str
    second_stage: dict
    comparators: tuple
    corners: tuple
    study: dict

    def comparator_cells(self):
        return [comparator_name(mn, mp) for mn, mp in self.comparators]

    @property
    def sizing_path(self):
        return sizing_path(self.path)

    def with_units(self, nfet, pfet, second_stage_size):
        """The same design drawn with other units, for the unit study."""
        units = {"nfet": nfet, "pfet": pfet}
        stage = second_stage_units(units, second_stage_size)
        return replace(self, units=units, second_stage_size=second_stage_size, second_stage=stage)

    def with_comparators(self, comparators):
        return replace(self, comparators=tuple(comparators))


BANK = "tiq_bank"
GAIN_STAGE = "gain_stage"
LATCH = "thermo_latch"
ONEHOT = "onehot_gen"
ROM = "gray_rom"
TOP = "tiq_flash4"


@dataclass(frozen=True)
class Gate:
    """Device sizes of an inverter-like gate, in um; every input has one device of each kind."""
    wn: float
    wp: float
    ln: float = MIN_LENGTH
    lp: float = MIN_LENGTH


# LOGIC GATES
# The loop's pfets are twice as wide to lift the latch's balance point, and the reader's weak
# pfet pulls its threshold down, so a latch at balance reads as 1 with room at every corner.
CLOCK_BUFFER = Gate(0.84, 1.68)      # four gates of each kind, both stages
LATCH_LOOP = Gate(0.63, 1.2)         # pass gate, forward and clocked inverters
LATCH_READER = Gate(1.68, MIN_WIDTH, lp=0.35)
COMPLEMENT = Gate(MIN_WIDTH, MIN_WIDTH)
WORD_NAND = Gate(0.84, MIN_WIDTH)
WORD_DRIVER = Gate(0.84, 0.84)

# ROM
# A pull-down and its bit line's foot in series discharge the bit line well within the evaluate
# phase, and the keeper only has to hold it against leakage. The delay inverters set the
# precharge and foot timing.
PULL_DOWN = Gate(0.84, MIN_WIDTH)    # nfet only
FOOT = Gate(1.68, MIN_WIDTH)         # nfet only
PRECHARGE = Gate(MIN_WIDTH, 0.84)    # pfet only
KEEPER = Gate(MIN_WIDTH, MIN_WIDTH, lp=1.0)   # pfet only
SENSE = Gate(MIN_WIDTH, 0.84)
DELAY = Gate(MIN_WIDTH, MIN_WIDTH, ln=0.55, lp=0.55)
ROM_GATE = Gate(MIN_WIDTH, 0.84)     # the NOR2 and NAND2 of the precharge and foot
DELAY_STAGES = (2, 6)                # taps of the delay line for the precharge and the foot


def gray(count):
    return count ^ (count >> 1)


def comparator_name(mn, mp):
    return f"tiq_comp_n{mn}p{mp}"


def sizing_path(design_path):
    path = Path(design_path)
    return path.with_name(path.stem + ".sizing.csv")


def second_stage_units(units, size):
    if size == "unit":
        return dict(units)
    if size == "minimum":
        return {device: Unit(MIN_WIDTH, MIN_LENGTH) for device in DEVICES}
    raise DesignError(f"second stage size {size!r} is not one of {', '.join(SECOND_STAGES)}")


def read_sizing(path, bits, max_units):
    """Rows of a sizing table, k = 1 to 2^bits - 1 in order; comment lines start with '#'."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no sizing table; run make sizing") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != SIZING_COLUMNS:
        raise DesignError(f"{path}: header is {header!r}, not {','.join(SIZING_COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=1):
        if len(fields) != len(SIZING_COLUMNS):
            raise DesignError(f"{path}: row {number} has {len(fields)} fields: {fields!r}")
        try:
            k, mn, mp = (int(value) for value in fields[:3])
            threshold, sigma, share = (float(value) for value in fields[3:])
        except ValueError:
            raise DesignError(f"{path}: row {number} is not numbers: {fields!r}") from None
        if k != number:
            raise DesignError(f"{path}: row {number} has k = {k}")
        if not (1 <= mn <= max_units and 1 <= mp <= max_units):
            raise DesignError(f"{path}: k = {k} has ({mn}, {mp}), outside 1 to {max_units} units")
        rows.append((k, mn, mp, threshold, sigma, share))
    if len(rows) != 2 ** bits - 1:
        raise DesignError(f"{path}: {len(rows)} comparators, not {2 ** bits - 1}")
    pairs = [(mn, mp) for _, mn, mp, *_ in rows]
    if len(set(pairs)) != len(pairs):
        raise DesignError(f"{path}: a comparator size is listed twice")
    return rows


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
    ratio_units = _number(converter, "ratio_units", where, int) if "ratio_units" in converter else max_units
    if ratio_units > max_units:
        raise DesignError(f"{where} [converter]: ratio_units = {ratio_units} is above "
                          f"max_units = {max_units}")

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

    stage_table = data.get("second_stage", {})
    stage_size = stage_table.get("size", "unit") if isinstance(stage_table, dict) else None
    if stage_size not in SECOND_STAGES:
        raise DesignError(f"{where} [second_stage]: size {stage_size!r} is not one of "
                          f"{', '.join(SECOND_STAGES)}")
    second_stage = second_stage_units(units, stage_size)

    comparators = ()
    table = sizing_path(path)
    if table.exists():
        rows = read_sizing(table, bits, max_units)
        comparators = tuple((mn, mp) for _, mn, mp, *_ in rows)

    names = _table(data, "corners", where).get("names")
    if not isinstance(names, list) or not names:
        raise DesignError(f"{where}: [corners] names is missing")
    for name in names:
        try:
            supply = corner(name).vdd
        except DesignError as error:
            raise DesignError(f"{where}: {error}") from None
        if supply > MAX_SUPPLY:
            raise DesignError(f"{where} [corners]: {name} runs above the {MAX_SUPPLY} V "
                              "that the kit's 1.8 V devices are modelled for")

    study = data.get("study", {})
    if not isinstance(study, dict):
        raise DesignError(f"{where}: [study] is not a table")
    return Design(path, kit, vdd, bits, max_units, ratio_units, units, stage_size, second_stage, comparators,
                  tuple(names), study)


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
    if not design.comparators:
        print(f"error: {design.sizing_path}: no sizing table; run make sizing", file=sys.stderr)
        return 1
    for path in write_all(design, args.folder):
        print(path)
    return 0
