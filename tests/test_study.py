import math
from pathlib import Path

import pytest

from addunit import study
from addunit.design import DesignError, Unit, load

CASES = Path(__file__).parent / "cases"


def test_hand_lag_by_hand():
    # 2 x 0.275 V x 96 fF / (981 uS x 0.342 mV/ns) = 1.574e-16 s^2, so 12.5 ns
    assert study.hand_lag(0.275, 96e-15, 981e-6, 3.42e5) == pytest.approx(math.sqrt(1.5737e-16), rel=1e-3)
    assert study.hand_lag(0.275, 96e-15, 981e-6, 3.42e5) == pytest.approx(12.55e-9, rel=2e-3)


@pytest.mark.parametrize("unit, stage, name", [
    (Unit(3.0, 0.35), "minimum", "w3_l0p35_minimum"),
    (Unit(1.0, 1.0), "unit", "w1_l1_unit"),
    (Unit(4.0, 0.25), "unit", "w4_l0p25_unit"),
])
def test_candidate_folder_names(unit, stage, name):
    assert study.tag(unit, stage) == name


def test_candidates_of_the_design():
    design = load(Path(__file__).parent.parent / "designs" / "tiq_flash4.toml")
    candidates, bounding = study.variants(design)
    assert len(candidates) == 16
    assert (Unit(2.0, 0.42), "minimum") in candidates
    assert bounding == [(16, 1), (4, 4), (1, 16)]


def test_design_without_a_study_fails():
    design = load(CASES / "design_ok.toml")
    with pytest.raises(DesignError, match=r"\[study\]: units, second_stages and bounding are needed"):
        study.variants(design)


def test_study_refuses_another_folder(tmp_path, capsys):
    assert study.main(["designs/tiq_flash4.toml", str(tmp_path)]) == 1
    assert "reads the study's cells from build/study" in capsys.readouterr().err


def test_table_row():
    lag = {f"tiq_comp_n16p1 {sense}": value for sense, value in (("rising", 7.06), ("falling", 7.44))}
    row = {"unit": {"w": 1.0, "l": 0.35}, "second_stage": "minimum", "largest_lag_ns": 7.44, "lag_ns": lag,
           "bank_current_ua": 1054.2, "units_in_bank": 244, "dnl_failure_share": 0.00555,
           "worst_inl": {"inl_lsb": 0.319, "corner": "tt_1v71_m40"}, "fitted_lsb_mv": 13.666}
    line = study.markdown([row]).splitlines()[2]
    assert line == "| 1 / 0.35 | minimum | 7.4 | 7.1 / 7.4 | 1054 | 244 | 0.0056 | +0.32 (tt_1v71_m40) | 13.67 |"
