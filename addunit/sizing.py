"""Sizing of the TIQ comparators, from ngspice runs of the unit devices and of whole chains."""

import argparse
import functools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy

from . import design as design_module
from . import netlist, spice
from .design import MIN_LENGTH, MIN_WIDTH, DesignError, Unit
from .spice import SimulationError

GAIN_INVERTER = Unit(MIN_WIDTH, MIN_LENGTH)   # one gate each, two inverters after the comparator
CHAIN_STEP = 1e-4        # V, DC step of the chain sweeps
CHAIN_WINDOW = 6e-3      # V, either side of each chain's predicted threshold
UNIT_STEP = 1e-4         # V, gate step of the unit-device sweeps
MID_STEP = 5e-4          # V, step of the second-stage sweep
ACCEPT_LSB = 0.1         # DNL and INL of the series at tt must stay below this
INL_SLACK = 0.05         # LSB of worst INL that the search gives up for fewer units
SIGMA_LSB = 0.2          # threshold sigma that scaling must reach, in the LSB of each tt corner
DNL_FAIL_LSB = 0.9       # a Monte Carlo sample fails above this |DNL|
LSB_STEP = 5e-5          # V, grid of the series search
CENTRE_STEP = 1e-4       # V
# The series keeps the first pass's range: its LSB runs from this share of the first pass's LSB
# (or of the widest series the candidates allow, where that is smaller) up to the widest.
SMALLEST_LSB = 0.85
NEIGHBOURS = 2          # candidates swept whole on either side of each pick
CHUNK = 16              # chains in one deck
MC_DRAWS = 20000
MC_SEED = 1

# KIT MISMATCH
# Vth mismatch of one gate is coefficient / sqrt(w l), with the size factor that the kit's
# subcircuit applies (models_fet.spice, the delvto line of each device); the pfet has none on
# its mismatch term.  tests/test_sizing.py checks both expressions against the kit.
NFET_SIZE_FACTOR = "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"


def size_factor(kind, unit):
    if kind == "pfet":
        return 1.0
    w, l = unit.w, unit.l
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def mismatch_coefficient(kit, kind):
    path = spice.library(kit).parent / "continuous" / "models_global.spice"
    name = f"sw_mm_vth0_{netlist.MODEL[kind]}"
    pattern = re.compile(rf"^\+?\s*{name}\s*=\s*(\S+)")
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DesignError(f"kit '{kit}' has no {path}") from None
    for line in lines:
        match = pattern.match(line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise DesignError(f"{path}: {name} is not a number: {match.group(1)!r}") from None
    raise DesignError(f"{path}: no {name}")


def gate_sigma(kit, kind, unit):
    """Vth sigma of one gate of the unit, in V."""
    return mismatch_coefficient(kit, kind) / math.sqrt(unit.w * unit.l) * size_factor(kind, unit)


# FIRST PASS: THE TIQ DOCUMENT'S PROCEDURE

def analog_range(vdd, vtn, vtp):
    return vdd - (abs(vtp) + vtn)


def lsb_of(range_v, bits):
    return range_v / (2 ** bits - 1)


def switching_threshold(vdd, vtn, vtp, beta_ratio):
    """The inverter threshold of the TIQ document (section 2.1); beta_ratio = mu_p Wp / (mu_n Wn)."""
    root = math.sqrt(beta_ratio)
    return (root * (vdd - abs(vtp)) + vtn) / (1 + root)


def beta_ratio(design, mobility_ratio, mn, mp):
    n, p = design.units["nfet"], design.units["pfet"]
    return (mp * p.w / p.l) / (mn * n.w / n.l) / mobility_ratio


def references(vmin, lsb, count):
    """Vref(k) = Vmin + k LSB for k = 1 to count."""
    return [vmin + k * lsb for k in range(1, count + 1)]


def diagonal_seed(design, mobility_ratio, vtn, vtp, targets):
    """For each reference, the pair of the equation's table nearest to it; among equally near
    pairs, the one nearest the diagonal mn + mp = ratio_units + 1."""
    limit = design.ratio_units
    table = [(switching_threshold(design.vdd, vtn, vtp, beta_ratio(design, mobility_ratio, mn, mp)),
              abs(mn + mp - limit - 1), mn, mp)
             for mn in range(1, limit + 1) for mp in range(1, limit + 1)]
    seeds = []
    for target in targets:
        value, _, mn, mp = min(table, key=lambda row: (round(abs(row[0] - target), 9), row[1], row[2]))
        seeds.append((mn, mp, value))
    return seeds


# LINEARITY

def linearity(thresholds):
    """End-point LSB, DNL(k) for k = 1 to n-1 and INL(k) for k = 1 to n, in LSB."""
    values = numpy.asarray(thresholds, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise ValueError("linearity needs at least three thresholds")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if not lsb > 0:
        raise ValueError(f"thresholds do not rise from first to last: {values[0]:.4f}, {values[-1]:.4f}")
    dnl = numpy.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - numpy.arange(len(values))
    return lsb, dnl, inl


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    return float(values[numpy.argmax(numpy.abs(values))])


def fitted_series(thresholds):
    """Vmin and LSB of the least-squares line T(k) = Vmin + k LSB, k = 1 to n."""
    k = numpy.arange(1, len(thresholds) + 1)
    lsb, vmin = numpy.polyfit(k, numpy.asarray(thresholds, dtype=float), 1)
    return float(vmin), float(lsb)


def accepted(thresholds, limit=ACCEPT_LSB):
    _, dnl, inl = linearity(thresholds)
    return bool(numpy.max(numpy.abs(dnl)) < limit and numpy.max(numpy.abs(inl)) < limit)


def require_accepted(thresholds, where):
    """The confirming sweep must keep the acceptance that the search found."""
    if not accepted(thresholds):
        _, dnl, inl = linearity(thresholds)
        raise SimulationError(f"{where}: the confirmed table has DNL {worst(dnl):+.4f} and INL "
                              f"{worst(inl):+.4f} LSB at tt, not both below {ACCEPT_LSB}")


# SERIES SEARCH

def ratios(limit):
    """Every distinct nfet-to-pfet ratio within the unit limit, as its smallest pair."""
    return [(mn, mp) for mn in range(1, limit + 1) for mp in range(1, limit + 1) if math.gcd(mn, mp) == 1]


def nearest(values, targets):
    """Index into the sorted values of the one nearest each target; the lower one on a tie."""
    values = numpy.asarray(values)
    if numpy.any(numpy.diff(values) < 0):
        raise ValueError("nearest needs sorted values")
    upper = numpy.clip(numpy.searchsorted(values, targets), 1, len(values) - 1)
    lower = upper - 1
    take_upper = numpy.abs(values[upper] - targets) < numpy.abs(values[lower] - targets)
    return numpy.where(take_upper, upper, lower)


def series_tables(values, count, planned, smallest=SMALLEST_LSB):
    """Index tuples into the sorted tt thresholds that meet the acceptance at tt, one for every
    distinct pick of a series Vmin + k LSB over a grid of centres and of LSBs from smallest
    times the planned LSB up to the widest series."""
    values = numpy.asarray(values, dtype=float)
    widest = (values[-1] - values[0]) / (count - 1)
    offsets = numpy.arange(count) - (count - 1) / 2
    found = {}
    least = smallest * min(planned, widest)
    for lsb in numpy.arange(least, widest + 1e-12, LSB_STEP):
        half = lsb * (count - 1) / 2
        centres = numpy.arange(values[0] + half, values[-1] - half + 1e-12, CENTRE_STEP)
        if len(centres) == 0:
            continue
        targets = centres[:, None] + offsets[None, :] * lsb
        picks = nearest(values, targets)
        rising = numpy.all(numpy.diff(picks, axis=1) > 0, axis=1)
        for row in numpy.unique(picks[rising], axis=0):
            key = tuple(int(i) for i in row)
            picked = values[list(key)]
            # nearest picks can span a little less than the grid series, so bound the picks too
            if key not in found and picked[-1] - picked[0] >= least * (count - 1) and accepted(picked):
                found[key] = True
    return list(found)


def corner_inl(table, thresholds_by_corner):
    """Worst |INL| over the corners of one table, with the corner that gives it."""
    result = []
    for name, values in thresholds_by_corner.items():
        _, _, inl = linearity(numpy.asarray(values)[list(table)])
        result.append((float(numpy.max(numpy.abs(inl))), name))
    return max(result)


def choose(tables, thresholds_by_corner, sizes, units_of=None):
    """Among the tables whose worst INL over the corners lies within INL_SLACK of the lowest, the
    one of fewest units (units_of(table), or the sum of the pairs); then the lower worst INL; then
    the lower indices."""
    if not tables:
        raise SimulationError("no series of the candidates meets DNL and INL below "
                              f"{ACCEPT_LSB} LSB at tt")
    scored = []
    for table in tables:
        inl, where = corner_inl(table, thresholds_by_corner)
        units = units_of(table) if units_of else sum(sum(sizes[i]) for i in table)
        scored.append((inl, units, table, where))
    lowest = min(row[0] for row in scored)
    near = [row for row in scored if row[0] <= lowest + INL_SLACK]
    units, inl, table, where = min((units, inl, table, where) for inl, units, table, where in near)
    return table, inl, where


def scale(pair, share_of, limit, bound=SIGMA_LSB):
    """Smallest whole factor that brings the threshold sigma, in LSB, below bound within the unit
    limit; the largest allowed factor when none does."""
    mn, mp = pair
    largest = limit // max(mn, mp)
    for factor in range(1, largest + 1):
        share = share_of(factor * mn, factor * mp)
        if share < bound:
            return factor, share, True
    return largest, share_of(largest * mn, largest * mp), False


def dnl_failure_share(thresholds, sigmas, draws=MC_DRAWS, seed=MC_SEED, limit=DNL_FAIL_LSB):
    """Share of Gaussian threshold samples whose largest |DNL| is above limit."""
    rng = numpy.random.default_rng(seed)
    samples = numpy.asarray(thresholds)[None, :] + rng.standard_normal((draws, len(thresholds))) * \
        numpy.asarray(sigmas)[None, :]
    lsb = (samples[:, -1] - samples[:, 0]) / (len(thresholds) - 1)
    dnl = numpy.diff(samples, axis=1) / lsb[:, None] - 1
    return float(numpy.mean(numpy.max(numpy.abs(dnl), axis=1) > limit))


# DECKS

def supplies():
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def second_stage_lines(design, gate, drain, tag):
    lines = []
    for kind in ("nfet", "pfet"):
        for index in range(netlist.GATES_PER_UNIT):
            lines.append(netlist.device_line(f"{kind[0]}{tag}{index}", kind, drain, gate, netlist.RAIL[kind],
                                             design.second_stage[kind]))
    return lines


def gain_lines(source, tag):
    lines = []
    for stage, (gate, drain) in enumerate(((source, f"g{tag}"), (f"g{tag}", f"t{tag}"))):
        lines.append(netlist.device_line(f"g{stage}n{tag}", "nfet", drain, gate, "vss", GAIN_INVERTER))
        lines.append(netlist.device_line(f"g{stage}p{tag}", "pfet", drain, gate, "vdd", GAIN_INVERTER))
    return lines


def operating_point(design, folder):
    """Unit inverter at its switching point, and the units in saturation at VDD."""
    where = design_module.Corner("design", "tt", design.vdd, 27)
    n, p = design.units["nfet"], design.units["pfet"]
    lines = spice.header(design.kit, where, "unit inverter operating point") + supplies()
    lines += ["Vdn dn 0 {vdd}", "Vdp dp 0 0"]
    for index in range(1, netlist.GATES_PER_UNIT + 1):
        lines += [netlist.device_line(f"n{index}", "nfet", "mid", "mid", "vss", n),
                  netlist.device_line(f"p{index}", "pfet", "mid", "mid", "vdd", p),
                  netlist.device_line(f"ns{index}", "nfet", "dn", "vdd", "vss", n),
                  netlist.device_line(f"ps{index}", "pfet", "dp", "vss", "vdd", p)]
    lines += [".control", "set num_threads=1", "op",
              "let vm = v(mid)",
              f"let vtn = @m.xn1.m{netlist.MODEL['nfet']}[vth]",
              f"let vtp = @m.xp1.m{netlist.MODEL['pfet']}[vth]",
              f"let vtn_on = @m.xns1.m{netlist.MODEL['nfet']}[vth]",
              f"let vtp_on = @m.xps1.m{netlist.MODEL['pfet']}[vth]",
              "let idn = -i(vdn)", "let idp = i(vdp)"]
    names = ["vm", "vtn", "vtp", "vtn_on", "vtp_on", "idn", "idp"]
    lines += [f'echo "{name} = $&{name}"' for name in names] + [".endc"]
    found = spice.figures(spice.run(lines, folder, "operating_point"), names, f"{folder}/operating_point")
    vtp, vtp_on = abs(found["vtp"]), abs(found["vtp_on"])
    if not (found["idn"] > 0 and found["idp"] > 0):
        raise SimulationError(f"{folder}: saturation currents are not positive: {found}")
    # square law at |VGS| = |VDS| = VDD, so mobility ratio = mu_n / mu_p
    mobility = (found["idn"] / found["idp"]) * ((p.w / p.l) / (n.w / n.l)) * \
        ((design.vdd - vtp_on) / (design.vdd - found["vtn_on"])) ** 2
    return {"vm": found["vm"], "vtn": found["vtn"], "vtp": vtp, "mobility_ratio": mobility}


def unit_curves(design, where, folder):
    """The chain's flip point on mid, and one unit's nfet and pfet currents with the drain there."""
    lines = spice.header(design.kit, where, f"unit curves at {where.name}") + supplies()
    lines += ["Vmid mid 0 0"] + second_stage_lines(design, "mid", "out", "b") + gain_lines("out", "x")
    lines += ["Vg g 0 0", "Vdn dn 0 0", "Vdp dp 0 0"]
    for index in range(netlist.GATES_PER_UNIT):
        lines.append(netlist.device_line(f"un{index}", "nfet", "dn", "g", "vss", design.units["nfet"]))
        lines.append(netlist.device_line(f"up{index}", "pfet", "dp", "g", "vdd", design.units["pfet"]))
    low, high = 0.2, where.vdd - 0.2
    lines += spice.CONTROL + [
              f"dc vmid 0 {where.vdd:g} {MID_STEP:g}",
              "let half = v(vdd)[0] / 2",
              "meas dc flip when v(tx) = half cross=1",
              'echo "flip = $&flip"',
              'set flip = "$&flip"',
              "alter vdn dc = $flip",
              "alter vdp dc = $flip",
              f"dc vg {low:g} {high:g} {UNIT_STEP:g}",
              "wrdata units.dat -i(vdn) i(vdp)",
              ".endc"]
    log = spice.run(lines, folder, "unit_curves")
    flip = spice.figures(log, ["flip"], f"{folder}/unit_curves")["flip"]
    data = spice.table(Path(folder) / "units.dat")
    gate = data["v-sweep"]
    return {"flip": flip, "gate": gate, "nfet": data["-i(vdn)"], "pfet": data["i(vdp)"]}


def predicted(curves, mn, mp):
    """Chain threshold of (mn, mp) from the unit curves: mn In = mp Ip with mid at the flip
    point, which holds exactly at DC because the second stage draws no gate current."""
    gate = curves["gate"]
    balance = mn * curves["nfet"] - mp * curves["pfet"]
    threshold = spice.crossing(gate, balance, 0.0, True, f"unit currents of ({mn}, {mp})")
    slope_n = numpy.interp(threshold, gate, numpy.gradient(curves["nfet"], gate))
    slope_p = -numpy.interp(threshold, gate, numpy.gradient(curves["pfet"], gate))
    return threshold, slope_n, slope_p


def chain_sweep(design, where, pairs, guesses, folder, name="chains"):
    """Whole comparator chains, each swept over a window about its guessed threshold."""
    # Each window starts on the sweep's own grid, so a ratio swept twice is sampled at the same
    # vin points and gives the same threshold. The gain stage makes t switch within one step,
    # so windows placed off the grid read a threshold up to half a step apart.
    guesses = [round(guess / CHAIN_STEP) * CHAIN_STEP for guess in guesses]
    lines = spice.header(design.kit, where, f"comparator chains at {where.name}") + supplies()
    written = set()
    for mn, mp in pairs:
        if (mn, mp) not in written:
            lines += netlist.comparator_lines(design, mn, mp)
            written.add((mn, mp))
    lines.append("Vsweep sweep 0 0")
    for index, ((mn, mp), guess) in enumerate(zip(pairs, guesses)):
        lines.append(f"Vin{index} in{index} sweep {guess:.4f}")
        lines.append(f"X{index} in{index} out{index} vdd vss {design_module.comparator_name(mn, mp)}")
        lines += gain_lines(f"out{index}", str(index))
    outputs = " ".join(f"v(t{index})" for index in range(len(pairs)))
    lines += spice.CONTROL + [f"dc vsweep {-CHAIN_WINDOW:g} {CHAIN_WINDOW:g} {CHAIN_STEP:g}",
                              f"wrdata {name}.dat {outputs}", ".endc"]
    spice.run(lines, folder, name)
    data = spice.table(Path(folder) / f"{name}.dat")
    sweep = data["v-sweep"]
    result = []
    for index, ((mn, mp), guess) in enumerate(zip(pairs, guesses)):
        offset = spice.crossing(sweep, data[f"v(t{index})"], where.vdd / 2, True,
                                f"{where.name}: t of ({mn}, {mp}) about {guess:.4f} V")
        result.append(guess + offset)
    return result


# SIZING

def run_corners(function, corners, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip([c.name for c in corners], pool.map(function, corners)))


def size(design, folder, jobs=1, log=print):
    folder = Path(folder)
    count = 2 ** design.bits - 1
    corners = [design_module.corner(name) for name in design.corners]
    typical = next((c for c in corners if c.process == "tt" and abs(c.vdd - design.vdd) < 1e-9), None)
    if typical is None:
        raise DesignError(f"{design.path}: the corner list has no tt corner at {design.vdd} V")

    # first pass
    point = operating_point(design, folder / "operating_point")
    range_v = analog_range(design.vdd, point["vtn"], point["vtp"])
    first_lsb = lsb_of(range_v, design.bits)
    vmin = point["vm"] - (count + 1) / 2 * first_lsb
    refs = references(vmin, first_lsb, count)
    seeds = diagonal_seed(design, point["mobility_ratio"], point["vtn"], point["vtp"], refs)
    log(f"first pass: Vm {point['vm']:.4f} V, Vtn {point['vtn']:.4f} V, |Vtp| {point['vtp']:.4f} V, "
        f"mobility ratio {point['mobility_ratio']:.2f}, AR {range_v:.4f} V, LSB {first_lsb * 1e3:.2f} mV")

    # unit curves at every corner give every ratio's threshold
    curves = run_corners(lambda c: unit_curves(design, c, folder / c.name / "unit_curves"), corners, jobs)
    candidates = ratios(design.ratio_units)
    predictions = {name: [predicted(curves[name], mn, mp)[0] for mn, mp in candidates] for name in curves}
    order = numpy.argsort(predictions[typical.name])
    sizes = [candidates[i] for i in order]
    by_corner = {name: numpy.asarray(values)[order] for name, values in predictions.items()}

    # mismatch scaling, judged at every tt corner against that corner's own LSB: the range shrinks
    # in the cold while a threshold's spread in mV stays about the same
    sigma_gate = {kind: gate_sigma(design.kit, kind, design.units[kind]) for kind in ("nfet", "pfet")}
    typicals = [c.name for c in corners if c.process == "tt"]

    @functools.lru_cache(maxsize=None)
    def sigma_at(name, mn, mp):
        _, gn, gp = predicted(curves[name], mn, mp)
        variance = (mn * (gn * sigma_gate["nfet"]) ** 2 + mp * (gp * sigma_gate["pfet"]) ** 2) / 2
        return math.sqrt(variance) / (mn * gn + mp * gp)

    def scaled(table, values, sizes):
        """(mn, mp, sigma in LSB, its corner, met) of each pair of a table, scaled by the smallest
        whole factor that meets the bound at every tt corner."""
        lsb = {name: linearity(values[name][list(table)])[0] for name in typicals}

        def shares(mn, mp):
            return {name: sigma_at(name, mn, mp) / lsb[name] for name in typicals}

        rows = []
        for mn, mp in (sizes[i] for i in table):
            factor, share, met = scale((mn, mp), lambda a, b: max(shares(a, b).values()), design.max_units)
            by_name = shares(factor * mn, factor * mp)
            rows.append((factor * mn, factor * mp, share, max(by_name, key=by_name.get), met))
        return rows

    def scaled_units(values, sizes):
        return lambda table: sum(mn + mp for mn, mp, *_ in scaled(table, values, sizes))

    first_table, _, _ = choose(series_tables(by_corner[typical.name], count, first_lsb), by_corner, sizes,
                               scaled_units(by_corner, sizes))

    # whole chains of the candidates near that series, swept at tt; the series is fitted again on them
    near = sorted({j for i in first_table for j in range(i - NEIGHBOURS, i + NEIGHBOURS + 1)
                   if 0 <= j < len(sizes)})
    chunks = [near[start:start + CHUNK] for start in range(0, len(near), CHUNK)]

    def sweep_chunk(index):
        chunk = chunks[index]
        return chain_sweep(design, typical, [sizes[j] for j in chunk],
                           [float(by_corner[typical.name][j]) for j in chunk],
                           folder / typical.name / f"candidates{index}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        swept = [value for values in pool.map(sweep_chunk, range(len(chunks))) for value in values]
    prediction_error = max(abs(a - by_corner[typical.name][j]) for a, j in zip(swept, near))
    log(f"chains: {len(near)} candidates near the series swept whole at {typical.name}; the unit curves "
        f"predicted them within {prediction_error * 1e3:.3f} mV")
    resort = numpy.argsort(swept)
    near = [near[i] for i in resort]
    sizes = [sizes[j] for j in near]
    by_corner = {name: values[near] for name, values in by_corner.items()}
    by_corner[typical.name] = numpy.asarray(swept)[resort]
    tables = series_tables(by_corner[typical.name], count, first_lsb)
    table, worst_inl, worst_corner = choose(tables, by_corner, sizes, scaled_units(by_corner, sizes))

    rows, weak = [], []
    for (mn, mp, share, where, met), i in zip(scaled(table, by_corner, sizes), table):
        rows.append((mn, mp, sigma_at(typical.name, mn, mp), share, where))
        if not met:
            weak.append(sizes[i])

    # confirming sweep of the chosen pairs
    final = [(mn, mp) for mn, mp, *_ in rows]
    hint = {name: [float(by_corner[name][i]) for i in table] for name in by_corner}
    confirmed = run_corners(lambda c: chain_sweep(design, c, final, hint[c.name], folder / c.name / "confirm",
                                                  "confirm"), corners, jobs)
    per_corner = {}
    for name, values in confirmed.items():
        corner_lsb, dnl, inl = linearity(values)
        per_corner[name] = {"lsb_mv": corner_lsb * 1e3, "dnl_lsb": worst(dnl), "inl_lsb": worst(inl),
                            "thresholds_v": list(values)}
    tt = confirmed[typical.name]
    require_accepted(tt, f"{folder}/{typical.name}/confirm")
    lsb, dnl, inl = linearity(tt)
    fit_vmin, fit_lsb = fitted_series(tt)
    failures = {name: dnl_failure_share(confirmed[name], [sigma_at(name, mn, mp) for mn, mp in final])
                for name in typicals}
    failure_corner = max(failures, key=failures.get)
    inl_worst = max(per_corner, key=lambda name: abs(per_corner[name]["inl_lsb"]))

    result = {
        "design": design.path.as_posix(),
        "units": {kind: asdict(unit) for kind, unit in design.units.items()},
        "second_stage": design.second_stage_size,
        "first_pass": {**point, "analog_range_v": range_v, "lsb_mv": first_lsb * 1e3, "vmin_v": vmin,
                       "vref_v": refs, "seed": seeds},
        "candidates": len(candidates),
        "candidates_swept": len(near),
        "prediction_error_mv": prediction_error * 1e3,
        "tables_accepted": len(tables),
        "table": [{"k": k + 1, "mn": mn, "mp": mp, "threshold_v": float(tt[k]), "sigma_mv": sigma * 1e3,
                   "sigma_lsb": share, "sigma_corner": where}
                  for k, (mn, mp, sigma, share, where) in enumerate(rows)],
        "sigma_corners": typicals,
        "weak_pairs": weak,
        "fitted": {"vmin_v": fit_vmin, "lsb_mv": fit_lsb * 1e3},
        "tt": {"corner": typical.name, "lsb_mv": lsb * 1e3, "dnl_lsb": worst(dnl), "inl_lsb": worst(inl)},
        "corners": per_corner,
        "worst_inl": {"corner": inl_worst, "inl_lsb": per_corner[inl_worst]["inl_lsb"]},
        "search_worst_inl": {"corner": worst_corner, "inl_lsb": worst_inl},
        "dnl_failure_share": failures[failure_corner],
        "dnl_failure_corner": failure_corner,
        "dnl_failure_shares": failures,
        "mc_draws": MC_DRAWS,
        "mc_seed": MC_SEED,
    }
    (folder / "sizing.json").write_text(json.dumps(result, indent=1) + "\n")
    log(f"table: {len(tables)} series accepted at tt; fitted LSB {fit_lsb * 1e3:.2f} mV against the first "
        f"pass's {first_lsb * 1e3:.2f} mV; worst INL {per_corner[inl_worst]['inl_lsb']:+.3f} LSB at "
        f"{inl_worst}; estimated share with |DNL| > {DNL_FAIL_LSB} LSB {failures[failure_corner]:.4f} at "
        f"{failure_corner}")
    return result


def write_table(result, path, command):
    lines = [f"# written by {command}",
             f"# unit nfet {result['units']['nfet']['w']:g}/{result['units']['nfet']['l']:g} um, "
             f"pfet {result['units']['pfet']['w']:g}/{result['units']['pfet']['l']:g} um, "
             f"second stage {result['second_stage']}; threshold and sigma at {result['tt']['corner']}, "
             f"sigma from the kit's mismatch coefficients; sigma_lsb the largest over "
             f"{', '.join(result['sigma_corners'])}, each in its own LSB",
             ",".join(design_module.SIZING_COLUMNS)]
    for row in result["table"]:
        lines.append(f"{row['k']},{row['mn']},{row['mp']},{row['threshold_v']:.5f},{row['sigma_mv']:.3f},"
                     f"{row['sigma_lsb']:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


BENCH_MARGIN = 0.01       # V, beyond the lowest and highest threshold over the corners
MC_MARGIN = 0.02          # V, about the one comparator of the mismatch bench


def bench_lines(design, result, rows, low, high, command, title):
    lines = [f"* written by {command}: {title}", "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vin vin 0 0"]
    for row in rows:
        k = row["k"]
        lines.append(f"X{k} vin c{k} vdd vss {design_module.comparator_name(row['mn'], row['mp'])}")
        lines += gain_lines(f"c{k}", str(k))
    lines += ["", ".control", "set num_threads=1", f"dc vin {low:.4f} {high:.4f} {CHAIN_STEP:g}",
              "let half = v(vdd)[0] / 2"]
    lines += [f"meas dc t{row['k']:02d} when v(t{row['k']}) = half cross=1" for row in rows]
    lines += [".endc", ".end"]
    return lines


def write_benches(design, result, folder, command):
    """The bank's DC bench, a second simulation of the table's thresholds, and a one-comparator
    bench for the mismatch run, both for signoff sim on the extracted cells."""
    everything = [value for corner in result["corners"].values() for value in corner["thresholds_v"]]
    folder = Path(folder)
    bank = bench_lines(design, result, result["table"], min(everything) - BENCH_MARGIN,
                       max(everything) + BENCH_MARGIN, command,
                       "thresholds of the sized comparators with the gain-stage inverters")
    (folder / "bank_dc.sp").write_text("\n".join(bank) + "\n")
    weakest = max(result["table"], key=lambda row: (row["sigma_lsb"], -row["k"]))
    k = weakest["k"] - 1
    values = [corner["thresholds_v"][k] for corner in result["corners"].values()]
    single = bench_lines(design, result, [weakest], min(values) - MC_MARGIN, max(values) + MC_MARGIN,
                         command, f"threshold of comparator {weakest['k']}, the largest estimated sigma in LSB")
    (folder / "comparator_mc.sp").write_text("\n".join(single) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.sizing")
    parser.add_argument("design", help="designs/NAME.toml")
    parser.add_argument("folder", help="run folder, one subfolder for each corner")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--benches", default="benches", help="folder for bank_dc.sp and comparator_mc.sp")
    parser.add_argument("--table", help="sizing table to write (default: beside the design)")
    args = parser.parse_args(argv)
    try:
        design = design_module.load(args.design)
        result = size(design, args.folder, args.jobs)
    except (DesignError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target = Path(args.table) if args.table else design.sizing_path
    command = f"python -m addunit.sizing {args.design}"
    write_table(result, target, command)
    write_benches(design, result, args.benches, command)
    for row in result["table"]:
        print(f"k {row['k']:2d}  ({row['mn']:2d}, {row['mp']:2d})  {row['threshold_v']:.4f} V  "
              f"sigma {row['sigma_mv']:.2f} mV, at most {row['sigma_lsb']:.3f} LSB ({row['sigma_corner']})")
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
