import re
from pathlib import Path

import pytest

from addunit import netlist
from addunit.cells import comparator
from addunit import design as design_module

CASES = Path(__file__).parent / "cases"
GENERATORS = [comparator.main, netlist.main]


def edited(tmp_path, old, new, table_old=None, table_new=None):
    """design_ok.toml, and its sizing table beside it, copied with one edit."""
    text = (CASES / "design_ok.toml").read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    table = (CASES / "design_ok.sizing.csv").read_text()
    if table_old is not None:
        assert table_old in table, table_old
        table = table.replace(table_old, table_new, 1)
    (tmp_path / "design.sizing.csv").write_text(table)
    return path


# REFUSED INPUTS, WITH NOTHING WRITTEN

@pytest.mark.parametrize("case, says", [
    ("design_l_below_min.toml", "[unit.pfet]: l = 0.1 um is at or below the kit's minimum gate length of 0.15 um"),
    ("design_l_at_min.toml", "[unit.nfet]: l = 0.15 um is at or below the kit's minimum gate length of 0.15 um"),
    ("design_w_below_min.toml", "[unit.nfet]: w = 0.415 um is below the kit's minimum transistor width of 0.42 um"),
    ("design_vdd_3v3.toml", "[supply]: vdd = 3.3 V is above the 1.95 V"),
    ("design_bits_5.toml", "[converter]: bits = 5 is not built"),
    ("design_garbled.toml", "Expected ']' at the end of a table declaration"),
])
@pytest.mark.parametrize("generator", GENERATORS, ids=["comparator", "netlist"])
def test_refused_design_writes_nothing(tmp_path, capsys, case, says, generator):
    folder = tmp_path / "out"
    assert generator([str(CASES / case), str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and says in error, error
    assert not folder.exists()


# JUST INSIDE AND JUST PAST EACH BOUND

@pytest.mark.parametrize("old, new", [
    ("l = 0.35", "l = 0.155"),
    ("w = 3.0", "w = 0.42"),
    ("vdd = 1.8", "vdd = 1.95"),
    ("vdd = 1.8", "vdd = 0.005"),
    ('"ss_1v71_m40"', '"ff_1v95_85"'),
])
def test_bound_is_accepted(tmp_path, old, new):
    design_module.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, says", [
    ("l = 0.35", "l = 0.15", "l = 0.15 um is at or below"),
    ("w = 3.0", "w = 0.415", "w = 0.415 um is below"),
    ("vdd = 1.8", "vdd = 1.955", "vdd = 1.955 V is above"),
    ("vdd = 1.8", "vdd = 0.0", "'vdd' must be positive: 0.0"),
    ('"ss_1v71_m40"', '"ff_1v96_85"', "ff_1v96_85 runs above"),
    ("bits = 4", "bits = 3", "bits = 3 is not built"),
])
def test_past_bound_is_refused(tmp_path, old, new, says):
    with pytest.raises(design_module.DesignError, match=re.escape(says)):
        design_module.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("units, expected", [("", 16), ("\nratio_units = 16", 16), ("\nratio_units = 15", 15)])
def test_ratio_units_default_to_the_unit_limit_and_may_not_pass_it(tmp_path, units, expected):
    assert design_module.load(edited(tmp_path, "max_units = 16", "max_units = 16" + units)).ratio_units == expected


@pytest.mark.parametrize("units, says", [
    ("\nratio_units = 17", "ratio_units = 17 is above max_units = 16"),
    ("\nratio_units = 0", "'ratio_units' must be positive"),
    ('\nratio_units = "16"', "'ratio_units' is not a number"),
])
def test_bad_ratio_units_fail(tmp_path, units, says):
    with pytest.raises(design_module.DesignError, match=re.escape(says)):
        design_module.load(edited(tmp_path, "max_units = 16", "max_units = 16" + units))


def test_kit_bounds_are_the_rule_values():
    assert (design_module.MIN_LENGTH, design_module.MIN_WIDTH) == (0.15, 0.42)


# MALFORMED INPUTS

def test_sizing_table_gives_the_comparators(tmp_path):
    design = design_module.load(edited(tmp_path, "bits = 4", "bits = 4"))
    assert len(design.comparators) == 15
    assert design.comparators[0] == (16, 1) and design.comparators[-1] == (1, 16)


def test_largest_unit_count_is_accepted(tmp_path):
    path = edited(tmp_path, "bits = 4", "bits = 4", "1,16,1,", "1,16,16,")
    assert design_module.load(path).comparators[0] == (16, 16)


@pytest.mark.parametrize("table_old, table_new, says", [
    ("1,16,1,", "1,17,1,", "outside 1 to 16"),
    ("15,1,16,", "15,1,17,", "outside 1 to 16"),
    ("1,16,1,", "1,0,4,", "outside 1 to 16"),
    ("2,12,1,", "2,16,1,", "listed twice"),
    ("2,12,1,0.5810", "2,12,1,0.58x", "not numbers"),
    ("2,12,1,0.5810,0.85,0.094", "2,12,1,0.5810,0.85", "has 5 fields"),
    ("2,12,1,0.5810,0.85,0.094", "2,12,1,0.5810,0.85,0.O94", "not numbers"),
    ("3,8,1,", "4,8,1,", "row 3 has k = 4"),
    ("15,1,16,0.7950,1.40,0.156\n", "", "14 comparators, not 15"),
    ("k,mn,mp", "k,mp,mn", "header is"),
])
def test_bad_sizing_table_fails(tmp_path, table_old, table_new, says):
    path = edited(tmp_path, "bits = 4", "bits = 4", table_old, table_new)
    with pytest.raises(design_module.DesignError, match=re.escape(says)):
        design_module.load(path)


@pytest.mark.parametrize("generator", GENERATORS, ids=["comparator", "netlist"])
def test_missing_sizing_table_stops_the_generators(tmp_path, capsys, generator):
    path = edited(tmp_path, "bits = 4", "bits = 4")
    (tmp_path / "design.sizing.csv").unlink()
    assert generator([str(path), str(tmp_path / "out")]) == 1
    assert "no sizing table; run make sizing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, says", [
    ('[corners]', '[second_stage]\nsize = "tiny"\n\n[corners]', "size 'tiny' is not one of unit, minimum"),
    ("w = 3.0", 'w = "3u"', "not a number"),
    ("l = 0.35", "l = 0", "must be positive"),
    ("l = 0.35", "", "'l' is missing"),
    ("bits = 4", "bits = 4.5", "not a whole number"),
    ('"ss_1v71_m40"', '"slow"', "not like tt_1v80_27"),
    ('kit = "sky130A"', 'kit = "nokit"', "kit 'nokit' is not installed"),
])
def test_bad_design_fails(tmp_path, old, new, says):
    with pytest.raises(design_module.DesignError, match=re.escape(says)):
        design_module.load(edited(tmp_path, old, new))


def test_missing_design_fails(tmp_path):
    with pytest.raises(design_module.DesignError, match="no such design file"):
        design_module.load(tmp_path / "absent.toml")
