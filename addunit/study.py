"""Unit study: each candidate unit and second stage, sized, drawn, extracted and simulated."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from . import netlist, sizing, spice
from .cells import comparator
from . import design as design_module
from .design import DesignError, Unit
from .spice import SimulationError

CONFIG = "signoff/unit_study.toml"
LAG_CORNER = "ss_1v71_85"
CURRENT_CORNER = "tt_1v89_85"
LAG_REACH = 0.010        # V, ramp start before and end after the threshold
LAG_AFTER = 100e-9       # s, simulated after the crossing
LAG_STEP = 0.05e-9       # s, largest transient step
CURRENT_STEP = 5e-4      # V
RAMP_SHARE = 0.25        # LSB for each 10 ns clock period
PERIOD = 10e-9
HAND_CASE = (3.0, 0.35, "unit", (16, 1))


def tag(unit, stage):
    return f"w{unit.w:g}_l{unit.l:g}_{stage}".replace(".", "p")


def variants(design):
    study = design.study
    try:
        units = [Unit(float(w), float(l)) for w, l in study["units"]]
        stages = list(study["second_stages"])
        bounding = [tuple(pair) for pair in study["bounding"]]
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{design.path} [study]: units, second_stages and bounding are needed "
                          f"({error})") from None
    return [(unit, stage) for unit in units for stage in stages], bounding


def extract(variant, cells, folder):
    """Magic extraction of the bounding cells through signoff, into the variant's folder."""
    command = ["signoff", "extract", CONFIG, "-D", f"variant={variant}", "-j", "1",
               "--out", str(folder / "signoff"), "--to", str(folder / "extracted"), *cells]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    paths = [folder / "extracted" / f"{cell}.spice" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"signoff extract wrote no {path}")
    return paths


def dc_thresholds(design, where, cells, netlists, folder):
    """Thresholds and mid of the extracted chains, swept over the whole input range."""
    lines = spice.header(design.kit, where, f"extracted chains at {where.name}")
    lines += [f".include {path.resolve()}" for path in netlists] + sizing.supplies()
    lines.append("Vin vin 0 0")
    for index, cell in enumerate(cells):
        lines.append(f"X{index} vin out{index} vdd vss {cell}")
        lines += sizing.gain_lines(f"out{index}", str(index))
    vectors = " ".join(f"v(t{i}) v(x{i}.mid)" for i in range(len(cells)))
    lines += spice.CONTROL + [f"dc vin 0.3 {where.vdd - 0.3:g} {sizing.CHAIN_STEP:g}",
                              f"wrdata dc.dat {vectors}", ".endc"]
    spice.run(lines, folder, "dc")
    data = spice.table(folder / "dc.dat")
    sweep = data["v-sweep"]
    result = []
    for index, cell in enumerate(cells):
        threshold = spice.crossing(sweep, data[f"v(t{index})"], where.vdd / 2, True, f"{where.name} {cell}")
        result.append({"threshold": threshold, "sweep": sweep, "mid": data[f"v(x{index}.mid)"]})
    return result


def lags(design, where, cells, netlists, thresholds, slope, folder):
    """Delay from vin crossing T to t crossing VDD/2 on rising and falling ramps."""
    lines = spice.header(design.kit, where, f"lag at {where.name}")
    lines += [f".include {path.resolve()}" for path in netlists] + sizing.supplies()
    ramp = LAG_REACH / slope
    stop = ramp + LAG_AFTER
    runs = []
    for index, (cell, threshold) in enumerate(zip(cells, thresholds)):
        for rising in (True, False):
            start = threshold - LAG_REACH if rising else threshold + LAG_REACH
            end = start + (slope if rising else -slope) * stop
            name = f"{index}{'r' if rising else 'f'}"
            lines.append(f"Vin{name} in{name} 0 PWL(0 {start:.6f} {stop:.4e} {end:.6f})")
            lines.append(f"X{name} in{name} out{name} vdd vss {cell}")
            lines += sizing.gain_lines(f"out{name}", name)
            runs.append((cell, rising, name))
    vectors = " ".join(f"v(t{name})" for _, _, name in runs)
    lines += spice.CONTROL + [f"tran {LAG_STEP:g} {stop:.4e} 0 {LAG_STEP:g}", f"wrdata lag.dat {vectors}",
                              ".endc"]
    spice.run(lines, folder, "lag")
    data = spice.table(folder / "lag.dat")
    time = data["time"]
    result = {}
    for cell, rising, name in runs:
        crossed = spice.crossing(time, data[f"v(t{name})"], where.vdd / 2, rising,
                                 f"{where.name} {cell} {'rising' if rising else 'falling'} ramp")
        result[(cell, rising)] = crossed - ramp
    return result


def bank_current(design, where, rows, low, high, folder):
    """Mean supply current of the bank's comparators with vin swept from T1 to T15."""
    lines = spice.header(design.kit, where, f"bank current at {where.name}") + sizing.supplies()
    for mn, mp in sorted(set(rows)):
        lines += netlist.comparator_lines(design, mn, mp)
    lines.append("Vin vin 0 0")
    for index, (mn, mp) in enumerate(rows):
        lines.append(f"X{index} vin out{index} vdd vss {design_module.comparator_name(mn, mp)}")
    lines += spice.CONTROL + [f"dc vin {low:.5f} {high:.5f} {CURRENT_STEP:g}", "wrdata current.dat -i(vdd)",
                              ".endc"]
    spice.run(lines, folder, "current")
    data = spice.table(folder / "current.dat")
    return float(numpy.mean(data["-i(vdd)"]))


def mid_capacitance(design, where, cell, netlist_path, threshold, folder, frequency=1e9):
    """Capacitance on the first-stage output at the threshold, from its admittance at 1 GHz."""
    lines = spice.header(design.kit, where, f"mid capacitance of {cell}")
    lines += [f".include {netlist_path.resolve()}"] + sizing.supplies()
    lines += [f"Vin vin 0 {threshold:.6f}", f"X0 vin out vdd vss {cell}", "Itest 0 x0.mid dc 0 ac 1",
              ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              "let c = 1 / (2 * pi * frequency * mag(v(x0.mid)))", 'echo "c_mid = $&c"', ".endc"]
    log = spice.run(lines, folder, "capacitance")
    return spice.figures(log, ["c_mid"], f"{folder}/capacitance")["c_mid"]


def hand_lag(delta_v, capacitance, gm, slope):
    """Time for a current gm s t to move a node of capacitance C by delta_v."""
    return math.sqrt(2 * delta_v * capacitance / (gm * slope))


def study_one(design, unit, stage, bounding, folder, jobs, log):
    variant = design.with_units(unit, unit, stage)
    folder.mkdir(parents=True, exist_ok=True)
    corners = {name: design_module.corner(name) for name in design.corners}
    for needed in (LAG_CORNER, CURRENT_CORNER):
        if needed not in corners:
            raise DesignError(f"{design.path}: the study needs corner {needed}")

    result = sizing.size(variant, folder / "sizing", jobs, log=lambda text: log(f"  {text}"))
    sizing.write_table(result, folder / "sizing.csv", "python -m addunit.study")

    drawn = variant.with_comparators(bounding)
    comparator.write_all(drawn, folder / "gds")
    netlist.write_all(drawn, folder / "spice")
    cells = drawn.comparator_cells()
    netlists = extract(folder.name, cells, folder)

    lag_corner = corners[LAG_CORNER]
    lsb = result["corners"][LAG_CORNER]["lsb_mv"] * 1e-3
    slope = RAMP_SHARE * lsb / PERIOD
    swept = dc_thresholds(variant, lag_corner, cells, netlists, folder / "dc")
    thresholds = [entry["threshold"] for entry in swept]
    delays = lags(variant, lag_corner, cells, netlists, thresholds, slope, folder / "lag")

    current_corner = corners[CURRENT_CORNER]
    table = [(row["mn"], row["mp"]) for row in result["table"]]
    ends = result["corners"][CURRENT_CORNER]["thresholds_v"]
    current = bank_current(variant, current_corner, table, ends[0], ends[-1], folder / "current")

    summary = {
        "unit": {"w": unit.w, "l": unit.l}, "second_stage": stage,
        "lsb_ss_mv": lsb * 1e3, "slope_mv_per_ns": slope * 1e-6,
        "thresholds_ss_v": dict(zip(cells, thresholds)),
        "lag_ns": {f"{cell} {'rising' if rising else 'falling'}": value * 1e9
                   for (cell, rising), value in delays.items()},
        "largest_lag_ns": max(delays.values()) * 1e9,
        "bank_current_ua": current * 1e6,
        "units_in_bank": sum(mn + mp for mn, mp in table),
        "dnl_failure_share": result["dnl_failure_share"],
        "worst_inl": result["worst_inl"],
        "fitted_lsb_mv": result["fitted"]["lsb_mv"],
        "first_pass_lsb_mv": result["first_pass"]["lsb_mv"],
        "table": result["table"],
        "tt_dnl_lsb": result["tt"]["dnl_lsb"], "tt_inl_lsb": result["tt"]["inl_lsb"],
        "weak_pairs": result["weak_pairs"],
    }

    if (unit.w, unit.l, stage) == HAND_CASE[:3]:
        pair = HAND_CASE[3]
        cell = design_module.comparator_name(*pair)
        index = cells.index(cell)
        curves = sizing.unit_curves(variant, lag_corner, folder / "hand" / "unit_curves")
        _, gn, gp = sizing.predicted(curves, *pair)
        gm = pair[0] * gn + pair[1] * gp
        capacitance = mid_capacitance(variant, lag_corner, cell, netlists[index], thresholds[index],
                                      folder / "hand" / "capacitance")
        # mid follows its DC curve until the last clock period before the crossing, since the
        # stage's own time constant is short against the ramp; the swing left is that of the
        # DC curve over the ramp's last LSB/4
        entry = swept[index]
        before = numpy.interp(thresholds[index] - RAMP_SHARE * lsb, entry["sweep"], entry["mid"])
        at = numpy.interp(thresholds[index], entry["sweep"], entry["mid"])
        estimate = hand_lag(abs(before - at), capacitance, gm, slope)
        summary["hand"] = {"cell": cell, "gm_us": gm * 1e6, "c_mid_ff": capacitance * 1e15,
                           "delta_v": float(abs(before - at)), "lag_ns": estimate * 1e9,
                           "simulated_rising_ns": delays[(cell, True)] * 1e9}
    (folder / "study.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def markdown(rows):
    lines = ["| unit W/L (um) | second stage | largest lag at ss_1v71_85 (ns) | rising / falling, 16:1 | "
             "bank current at tt_1v89_85 (uA) | units | est. share with DNL > 0.9 LSB | worst INL (LSB) | "
             "fitted LSB (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lag = row["lag_ns"]
        lines.append(
            f"| {row['unit']['w']:g} / {row['unit']['l']:g} | {row['second_stage']} | {row['largest_lag_ns']:.1f} | "
            f"{lag['tiq_comp_n16p1 rising']:.1f} / {lag['tiq_comp_n16p1 falling']:.1f} | "
            f"{row['bank_current_ua']:.0f} | {row['units_in_bank']} | {row['dnl_failure_share']:.4f} | "
            f"{row['worst_inl']['inl_lsb']:+.2f} ({row['worst_inl']['corner']}) | {row['fitted_lsb_mv']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.study")
    parser.add_argument("design", help="designs/NAME.toml")
    parser.add_argument("folder", help="run folder, one subfolder for each candidate")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--only", help="one candidate tag, such as w3_l0p35_unit")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if folder.resolve() != Path("build/study").resolve():
        print(f"error: {CONFIG} reads the study's cells from build/study, not {folder}", file=sys.stderr)
        return 1
    try:
        design = design_module.load(args.design)
        candidates, bounding = variants(design)
        rows = []
        for unit, stage in candidates:
            name = tag(unit, stage)
            if args.only and name != args.only:
                continue
            print(f"{name}", flush=True)
            rows.append(study_one(design, unit, stage, bounding, folder / name, args.jobs,
                                  lambda text: print(text, flush=True)))
    except (DesignError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"error: no candidate is called {args.only}", file=sys.stderr)
        return 1
    (folder / "study.json").write_text(json.dumps(rows, indent=1) + "\n")
    (folder / "table.md").write_text(markdown(rows))
    print(markdown(rows))
    for row in rows:
        if "hand" in row:
            print(f"hand estimate: {row['hand']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
