import math
import re
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from addunit import design as design_module
from addunit import netlist, sizing, spice
from addunit.design import DesignError, Unit
from addunit.spice import SimulationError

# Equal units, so the beta ratio is mp / mn over the mobility ratio
SMALL = SimpleNamespace(vdd=1.8, max_units=3, ratio_units=3, units={"nfet": Unit(1.0, 0.5), "pfet": Unit(1.0, 0.5)})


def series(errors, lsb=0.1, start=1.0):
    """Thresholds k LSB above start, each off by its error in LSB."""
    return [start + lsb * (k + error) for k, error in enumerate(errors)]


def level(ratio):
    return sizing.switching_threshold(1.8, 0.4, -0.4, ratio)


# FIRST PASS

def test_document_lsb_from_its_range():
    assert sizing.lsb_of(1.5, 4) == 0.1
    assert sizing.lsb_of(2.391 - 0.891, 4) == pytest.approx(0.1)


@pytest.mark.parametrize("vdd, vtn, vtp, expected", [
    (3.3, 0.8, -1.0, 1.5),
    (3.3, 0.8, 1.0, 1.5),
    (1.8, 0.45, -0.35, 1.0),
])
def test_analog_range(vdd, vtn, vtp, expected):
    assert sizing.analog_range(vdd, vtn, vtp) == pytest.approx(expected)


@pytest.mark.parametrize("ratio, expected", [
    (1.0, (1.8 - 0.35 + 0.45) / 2),
    (4.0, (2 * 1.45 + 0.45) / 3),
    (0.25, (0.5 * 1.45 + 0.45) / 1.5),
])
def test_switching_threshold(ratio, expected):
    assert sizing.switching_threshold(1.8, 0.45, -0.35, ratio) == pytest.approx(expected)


def test_beta_ratio_takes_the_unit_sizes():
    design = SimpleNamespace(units={"nfet": Unit(3.0, 0.35), "pfet": Unit(2.0, 0.5)})
    assert sizing.beta_ratio(design, 2.0, 1, 4) == pytest.approx((4 * 2.0 / 0.5) / (3.0 / 0.35) / 2.0)


def test_references():
    refs = sizing.references(0.9, 0.1, 15)
    assert len(refs) == 15
    assert refs[0] == pytest.approx(1.0) and refs[-1] == pytest.approx(2.4)


# ACCEPTANCE

@pytest.mark.parametrize("errors, dnl, inl, passes", [
    ([0, 0.05, -0.049, 0, 0], -0.099, 0.05, True),
    ([0, 0.05, -0.051, 0, 0], -0.101, -0.051, False),
    ([0, 0.05, 0.099, 0.05, 0], 0.05, 0.099, True),
    ([0, 0.05, 0.101, 0.05, 0], 0.051, 0.101, False),
])
def test_acceptance_limit(errors, dnl, inl, passes):
    thresholds = series(errors)
    _, found_dnl, found_inl = sizing.linearity(thresholds)
    assert sizing.worst(found_dnl) == pytest.approx(dnl)
    assert sizing.worst(found_inl) == pytest.approx(inl)
    assert sizing.accepted(thresholds) is passes


# SCALING

@pytest.mark.parametrize("pair, limit, sigma, factor, met", [
    ((1, 1), 16, 0.999, 1, True),
    ((1, 1), 16, 1.001, 2, True),
    ((1, 1), 16, 10.0, 16, False),
    ((8, 1), 16, 1.001, 2, True),
    ((9, 1), 16, 1.001, 1, False),
    ((16, 1), 16, 1.001, 1, False),
    ((16, 1), 16, 0.999, 1, True),
])
def test_scale(pair, limit, sigma, factor, met):
    # sigma of the pair in units of the bound, falling as one over the root of the factor
    base = sigma * sizing.SIGMA_LSB

    def share_of(mn, mp):
        return base * math.sqrt(sum(pair) / (mn + mp))

    found = sizing.scale(pair, share_of, limit)
    assert found == (factor, pytest.approx(share_of(factor * pair[0], factor * pair[1])), met)


@pytest.mark.parametrize("order", [("cold", "warm"), ("warm", "cold")])
def test_scale_takes_the_worst_corner(order):
    # the cold corner's LSB is half the warm one's, so it alone sets the factor in either order
    lsb = {"cold": 0.008, "warm": 0.016}
    sigma = 0.0019

    def share_of(mn, mp):
        return max(sigma / math.sqrt(mn + mp) * math.sqrt(2) / lsb[name] for name in order)

    assert sizing.scale((1, 1), share_of, 16)[0] == 2
    assert sizing.scale((1, 1), share_of, 1) == (1, pytest.approx(0.2375), False)


# CANDIDATES

def test_ratios_are_the_coprime_pairs():
    pairs = sizing.ratios(16)
    assert all(math.gcd(mn, mp) == 1 and 1 <= mn <= 16 and 1 <= mp <= 16 for mn, mp in pairs)
    assert (16, 1) in pairs and (1, 16) in pairs and (1, 1) in pairs
    every = {Fraction(mp, mn) for mn in range(1, 17) for mp in range(1, 17)}
    assert len(pairs) == len(every) == 159


@pytest.mark.parametrize("target, expected", [
    ((level(1) + level(1.5)) / 2, (2, 2)),
    ((level(2) + level(3)) / 2, (1, 3)),
    (level(1), (2, 2)),
])
def test_seed_prefers_the_diagonal(target, expected):
    # (2, 2) on the diagonal is listed before its rival (2, 3), and (1, 3) after its rival (1, 2)
    [(mn, mp, value)] = sizing.diagonal_seed(SMALL, 1.0, 0.4, -0.4, [target])
    assert (mn, mp) == expected
    assert value == pytest.approx(level(mp / mn))


def test_seed_stays_within_the_unit_limit():
    seeds = sizing.diagonal_seed(SMALL, 1.0, 0.4, -0.4, [-1.0, 0.9, 3.0])
    assert [(mn, mp) for mn, mp, _ in seeds] == [(3, 1), (2, 2), (1, 3)]


@pytest.mark.parametrize("target, expected", [
    (2.9, 1),
    (3.1, 2),
    (3.0, 1),
    (1.4, 0),
    (1.6, 1),
    (1.5, 0),
    (-5.0, 0),
    (9.0, 2),
])
def test_nearest(target, expected):
    assert sizing.nearest([1.0, 2.0, 4.0], numpy.array([target]))[0] == expected


def test_nearest_needs_sorted_values():
    with pytest.raises(ValueError, match="sorted"):
        sizing.nearest([1.0, 4.0, 2.0], numpy.array([3.0]))


# SERIES SEARCH

# The only accepting series is 0.90, 0.92, 0.94 V, whose LSB is 20 mV.
SPARSE = [0.893, 0.90, 0.92, 0.94, 0.955]


@pytest.mark.parametrize("start, tables", [
    (0.0199, [(1, 2, 3)]),
    (0.0201, []),
])
def test_series_lsb_starts_at_the_planned_share(start, tables):
    assert sizing.series_tables(SPARSE, 3, start / sizing.SMALLEST_LSB) == tables


def test_series_uses_the_widest_when_planned_is_wider():
    assert sizing.series_tables([0.9, 0.92, 0.94], 3, 1.0) == [(0, 1, 2)]


# CHOICE ACROSS CORNERS

BY_CORNER = {"tt_1v80_27": numpy.array([0.90, 0.92, 0.94, 0.96]),
             "ss_1v71_m40": numpy.array([0.90, 0.925, 0.94, 0.958])}
SIZES = [(4, 1), (2, 1), (1, 1), (1, 2)]


@pytest.mark.parametrize("order", [list, reversed], ids=["tt_first", "ss_first"])
def test_corner_inl_is_the_worst_corner(order):
    corners = dict(order(list(BY_CORNER.items())))
    inl, where = sizing.corner_inl((0, 1, 2), corners)
    assert (inl, where) == (pytest.approx(0.25), "ss_1v71_m40")


@pytest.mark.parametrize("tables", [[(0, 1, 2), (1, 2, 3)], [(1, 2, 3), (0, 1, 2)]])
def test_choose_takes_the_lowest_worst_inl(tables):
    table, inl, where = sizing.choose(tables, BY_CORNER, SIZES)
    assert (table, inl, where) == ((1, 2, 3), pytest.approx(1 / 11), "ss_1v71_m40")


@pytest.mark.parametrize("tables", [[(0, 1, 3), (0, 2, 3)], [(0, 2, 3), (0, 1, 3)]])
def test_choose_takes_fewer_units_on_equal_inl(tables):
    corners = {"tt_1v80_27": numpy.array([0.90, 0.92, 0.92, 0.94])}
    assert sizing.choose(tables, corners, SIZES)[0] == (0, 2, 3)


@pytest.mark.parametrize("order", [list, reversed], ids=["low_inl_first", "few_units_first"])
@pytest.mark.parametrize("gap, expected", [(0.049, (0, 1, 2)), (0.051, (1, 2, 3))])
def test_choose_gives_up_inl_within_the_slack_for_fewer_units(monkeypatch, order, gap, expected):
    # (1, 2, 3) has the lower INL and 40 units; (0, 1, 2) is gap LSB worse with 30
    corners = {"tt_1v80_27": numpy.array([0.90, 0.92, 0.94, 0.96])}
    inl = {(0, 1, 2): 0.1 + gap, (1, 2, 3): 0.1}
    units = {(0, 1, 2): 30, (1, 2, 3): 40}
    tables = list(order([(0, 1, 2), (1, 2, 3)]))

    monkeypatch.setattr(sizing, "corner_inl", lambda table, thresholds_by_corner: (inl[table], "tt_1v80_27"))
    assert sizing.choose(tables, corners, SIZES, units.get)[0] == expected


def test_choose_without_tables_fails():
    with pytest.raises(SimulationError, match="no series of the candidates"):
        sizing.choose([], BY_CORNER, SIZES)


@pytest.mark.parametrize("values", [[0.2, -0.3], [-0.3, 0.2]])
def test_worst_keeps_the_sign(values):
    assert sizing.worst(values) == -0.3


# LINEARITY

def test_linearity_by_hand():
    lsb, dnl, inl = sizing.linearity([0.50, 0.56, 0.61, 0.69, 0.74])
    assert lsb == pytest.approx(0.06)
    assert list(dnl) == pytest.approx([0, -1 / 6, 1 / 3, -1 / 6])
    assert list(inl) == pytest.approx([0, 0, -1 / 6, 1 / 6, 0])


def test_thresholds_out_of_order():
    _, dnl, _ = sizing.linearity([0.50, 0.61, 0.56, 0.69, 0.74])
    assert dnl[1] == pytest.approx(-0.05 / 0.06 - 1) and dnl[1] < -1


@pytest.mark.parametrize("thresholds, says", [
    ([0.74, 0.69, 0.61, 0.56, 0.50], "do not rise"),
    ([0.50, 0.56], "at least three"),
])
def test_linearity_refuses(thresholds, says):
    with pytest.raises(ValueError, match=says):
        sizing.linearity(thresholds)


def test_fitted_series():
    vmin, lsb = sizing.fitted_series([1.1, 1.2, 1.3, 1.4])
    assert (vmin, lsb) == (pytest.approx(1.0), pytest.approx(0.1))


# MONTE CARLO

IDEAL = series([0] * 15, lsb=0.05, start=0.5)


@pytest.mark.parametrize("sigma, low, high", [
    (0.0, 0.0, 0.0),
    (1.0, 0.99, 1.0),
])
def test_dnl_failure_share(sigma, low, high):
    assert low <= sizing.dnl_failure_share(IDEAL, [sigma] * 15) <= high


def test_dnl_failure_share_repeats_with_its_seed():
    sigmas = [0.01] * 15
    share = sizing.dnl_failure_share(IDEAL, sigmas)
    assert 0 < share < 1
    assert sizing.dnl_failure_share(IDEAL, sigmas) == share
    assert sizing.dnl_failure_share(IDEAL, sigmas, seed=sizing.MC_SEED + 1) != share


# KIT MISMATCH

@pytest.fixture
def continuous():
    return spice.library("sky130A").parent / "continuous"


def coefficient_in(text, kind):
    name = f"sw_mm_vth0_{netlist.MODEL[kind]}"
    for line in text.splitlines():
        key, _, value = line.lstrip("+ ").partition("=")
        if key.strip() == name:
            return float(value.split(";")[0])
    raise AssertionError(f"no {name}")


def expression(block, name):
    """Body of the braced expression given to name in a subcircuit, comment lines skipped."""
    for line in block.splitlines():
        match = re.match(rf"^\+\s*{name}\s*=\s*\{{(.*)\}}\s*$", line)
        if match:
            return match.group(1)
    raise AssertionError(f"no {name}")


def terms(text):
    """The terms of a sum, split at the plus signs outside parentheses."""
    found, depth, start = [], 0, 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "+" and depth == 0:
            found.append(text[start:index])
            start = index + 1
    return found + [text[start:]]


def subcircuit(text, kind):
    match = re.search(rf"^\.subckt\s+{netlist.MODEL[kind]}\s.*?^\.ends", text, re.M | re.S)
    assert match, kind
    return match.group(0)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_mismatch_coefficient_is_the_kit_value(continuous, kind):
    text = (continuous / "models_global.spice").read_text()
    assert sizing.mismatch_coefficient("sky130A", kind) == coefficient_in(text, kind)


def test_kit_applies_the_size_factor_to_the_nfet_only(continuous):
    text = (continuous / "models_fet.spice").read_text()
    term = "sw_mm_vth0_{}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    nfet = subcircuit(text, "nfet")
    assert term.format(netlist.MODEL["nfet"]) in terms(expression(nfet, "swx_vth"))
    assert expression(nfet, "delvto") == f"swx_vth*{sizing.NFET_SIZE_FACTOR}"
    assert term.format(netlist.MODEL["pfet"]) in terms(expression(subcircuit(text, "pfet"), "delvto"))
    library = spice.library("sky130A").read_text()
    assert set(re.findall(r"^\.param mismatch_factor\s*=\s*(\S+)", library, re.M)) == {"1"}


@pytest.mark.parametrize("unit", [Unit(1.0, 1.0), Unit(3.0, 0.35), Unit(0.42, 0.15)])
def test_size_factor_is_the_kit_expression(unit):
    kit = eval(sizing.NFET_SIZE_FACTOR, {"w": unit.w, "l": unit.l})
    assert sizing.size_factor("nfet", unit) == pytest.approx(kit)
    assert sizing.size_factor("pfet", unit) == 1.0


def test_gate_sigma_of_a_square_micron():
    unit = Unit(1.0, 1.0)
    nfet = sizing.mismatch_coefficient("sky130A", "nfet") * 1.056 * 1.21 * 1.055
    assert sizing.gate_sigma("sky130A", "nfet", unit) == pytest.approx(nfet)
    assert sizing.gate_sigma("sky130A", "nfet", unit) == pytest.approx(4.5e-3, abs=0.05e-3)
    assert sizing.gate_sigma("sky130A", "pfet", unit) == pytest.approx(5.86e-3, abs=0.01e-3)
    assert sizing.gate_sigma("sky130A", "pfet", Unit(2.0, 2.0)) == \
        pytest.approx(sizing.gate_sigma("sky130A", "pfet", unit) / 2)


def test_missing_kit_has_no_coefficient():
    with pytest.raises(DesignError, match="kit 'nokit' has no"):
        sizing.mismatch_coefficient("nokit", "nfet")


@pytest.mark.parametrize("text, expected", [
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 1.234e-03 ;  Nmos VT\n", 1.234e-3),
    (None, "has no"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n", "no sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {3.356e-03}\n", "is not a number"),
], ids=["edited", "missing_file", "missing_entry", "garbled_value"])
def test_coefficient_comes_from_the_kit_file(tmp_path, monkeypatch, text, expected):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("")
    if text is not None:
        (folder / "continuous" / "models_global.spice").write_text(".param\n" + text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    if isinstance(expected, float):
        assert sizing.mismatch_coefficient("sky130A", "nfet") == expected
    else:
        with pytest.raises(DesignError, match=re.escape(expected)):
            sizing.mismatch_coefficient("sky130A", "nfet")


# CONFIRMATION

@pytest.mark.parametrize("middle, passes", [(1.1099, True), (1.1101, False)])
def test_confirmed_table_keeps_the_acceptance(middle, passes):
    values = [1.0, middle, 1.2]
    if passes:
        sizing.require_accepted(values, "confirm")
    else:
        with pytest.raises(SimulationError, match=r"confirm: the confirmed table has DNL"):
            sizing.require_accepted(values, "confirm")


# CHAIN SWEEPS

def chains_run(levels, vdd=1.8):
    """Stand-in for ngspice: each t(i) steps from 0 to vdd at its level, as the gain stage makes it."""
    decks = []

    def run(lines, folder, name):
        decks.append(lines)
        guesses = [float(line.split()[-1]) for line in lines if line.startswith("Vin")]
        sweep = numpy.round(numpy.arange(-sizing.CHAIN_WINDOW, sizing.CHAIN_WINDOW + 1e-9,
                                         sizing.CHAIN_STEP), 9)
        columns = ["v-sweep"] + [f"v(t{i})" for i in range(len(levels))]
        rows = [" ".join(columns)]
        for offset in sweep:
            outputs = [vdd if guess + offset >= level else 0.0 for guess, level in zip(guesses, levels)]
            rows.append(" ".join(f"{value:.9e}" for value in [offset] + outputs))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
        return ""
    return run, decks


# A threshold swept about two guesses that are not a whole number of steps apart must come back
# the same, as the candidate sweep and the confirming sweep see one ratio.
@pytest.mark.parametrize("first, second", [(-0.00123, 0.00211), (0.00211, -0.00123), (0.0, 0.00004)])
def test_chain_sweeps_of_one_level_agree(monkeypatch, tmp_path, first, second):
    design = design_module.load(Path(__file__).parent.parent / "designs" / "tiq_flash4.toml")
    where = design_module.corner("tt_1v80_27")
    levels = [0.7352567, 0.66654321]
    run, decks = chains_run(levels)
    monkeypatch.setattr(spice, "run", run)
    pairs = [(11, 13), (9, 2)]
    one = sizing.chain_sweep(design, where, pairs, [level + first for level in levels], tmp_path / "a")
    two = sizing.chain_sweep(design, where, pairs, [level + second for level in levels], tmp_path / "b")
    assert one == pytest.approx(two, abs=1e-9)
    for value, level in zip(one, levels):
        assert abs(value - level) <= sizing.CHAIN_STEP / 2 + 1e-9
    for lines in decks:
        for line in (line for line in lines if line.startswith("Vin")):
            guess = float(line.split()[-1])
            assert guess == pytest.approx(round(guess / sizing.CHAIN_STEP) * sizing.CHAIN_STEP, abs=1e-12)


def test_written_table_reads_back_with_its_worst_corner_sigma(tmp_path):
    rows = [{"k": k, "mn": k, "mp": 16 - k, "threshold_v": 0.6 + k / 100, "sigma_mv": 1.0 + k / 10,
             "sigma_lsb": 0.1 + k / 100} for k in range(1, 16)]
    result = {"units": {"nfet": {"w": 2.0, "l": 0.42}, "pfet": {"w": 2.0, "l": 0.42}}, "second_stage": "minimum",
              "tt": {"corner": "tt_1v80_27"}, "sigma_corners": ["tt_1v80_27", "tt_1v71_m40"], "table": rows}
    path = tmp_path / "design.sizing.csv"
    sizing.write_table(result, path, "a test")
    found = design_module.read_sizing(path, 4, 16)
    assert found[0] == (1, 1, 15, 0.61, 1.1, 0.11)
    assert found[-1][5] == pytest.approx(0.25)
    assert "tt_1v80_27, tt_1v71_m40" in path.read_text().splitlines()[1]
