import math
import re
import subprocess
from pathlib import Path

import pytest

from addunit import op_search, spice
from addunit.op_search import SearchError, bisect

DESIGN = Path(__file__).parent.parent / "designs" / "tiq_flash4.toml"
LOW, HIGH, TOLERANCE = 0.7300, 0.7400, 5e-5


def rising_at(level, calls=None):
    def above(vin):
        if calls is not None:
            calls.append(vin)
        return vin >= level
    return above


# BISECTION

@pytest.mark.parametrize("level", [0.73001, 0.7352567, 0.73999])
def test_bisection_closes_on_the_level(level):
    bracket = bisect(rising_at(level), LOW, HIGH, TOLERANCE)
    assert bracket.low < level <= bracket.high
    assert bracket.high - bracket.low <= TOLERANCE
    assert abs(bracket.middle - level) <= TOLERANCE / 2


@pytest.mark.parametrize("span, tolerance", [(0.01, 5e-5), (0.003, 1e-4), (0.001, 3e-4), (1e-4, 1e-4)])
def test_evaluations_are_counted(span, tolerance):
    calls = []
    bracket = bisect(rising_at(LOW + span / 3, calls), LOW, LOW + span, tolerance)
    expected = 2 + math.ceil(math.log2(span / tolerance))
    assert bracket.evaluations == len(calls) == expected


@pytest.mark.parametrize("level, says", [
    (0.7200, "above half the supply at both ends"),
    (0.7500, "below half the supply at both ends"),
])
def test_interval_must_bracket(level, says):
    with pytest.raises(SearchError, match=f"does not bracket the rise of t07: it is {says}"):
        bisect(rising_at(level), LOW, HIGH, TOLERANCE, "t07")


def test_falling_output_does_not_bracket():
    with pytest.raises(SearchError, match="does not bracket"):
        bisect(lambda vin: vin < 0.735, LOW, HIGH, TOLERANCE)


@pytest.mark.parametrize("low, high, tolerance, says", [
    (LOW, HIGH, 0.0, "must be positive"),
    (LOW, HIGH, -1e-5, "must be positive"),
    (LOW, HIGH, float("nan"), "must be positive"),
    (HIGH, HIGH, TOLERANCE, "is not below the high end"),
    (HIGH, LOW, TOLERANCE, "is not below the high end"),
])
def test_bad_search_is_refused(low, high, tolerance, says):
    calls = []
    with pytest.raises(SearchError, match=says):
        bisect(rising_at(0.735, calls), low, high, tolerance)
    assert calls == []


# COMMAND LINE WITH A MOCKED NGSPICE

def fake_run(level, log=None):
    decks = []

    def run(lines, folder, name):
        decks.append((lines, folder))
        if log is not None:
            return log
        vin = float(next(line for line in lines if line.startswith("Vin ")).split()[-1])
        return f"t07 = {1.8 if vin >= level else 0.0}\nsupply = 1.8\n"
    return run, decks


def search(netlists, folder, *extra):
    return op_search.main(netlists + ["--corner", "tt_1v80_27", "--k", "7", "--low", str(LOW),
                                      "--high", str(HIGH), "--folder", str(folder),
                                      "--design", str(DESIGN), *extra])


def test_search_prints_the_level(monkeypatch, netlists, level_ports, tmp_path, capsys):
    run, decks = fake_run(0.7352567)
    monkeypatch.setattr(spice, "run", run)
    assert search(netlists, tmp_path / "search") == 0

    printed = spice.figures(capsys.readouterr().out, ["t07_op", "t07_low", "t07_high", "evaluations"])
    assert printed["t07_op"] == pytest.approx(0.7352567, abs=TOLERANCE / 2)
    assert printed["evaluations"] == len(decks) == 10
    lines, folder = decks[0]
    assert folder.name == "op_001"
    assert "Xbank " + level_ports["tiq_bank"] + " tiq_bank" in lines
    assert "Xgain " + level_ports["gain_stage"] + " gain_stage" in lines


# Every point runs through spice.run, whose start-up file is the kit's mode; ngspice itself is
# replaced by a stand-in that reads the file from the folder it is started in.
def test_search_points_start_in_the_kit_mode(monkeypatch, netlists, tmp_path, capsys):
    seen = []

    def ngspice(command, cwd, **options):
        seen.append((Path(cwd) / ".spiceinit").read_text().splitlines())
        deck = (Path(cwd) / command[-1]).read_text()
        vin = float(re.search(r"^Vin vin 0 (\S+)$", deck, re.MULTILINE).group(1))
        out = f"t07 = {1.8 if vin >= 0.7352567 else 0.0}\nsupply = 1.8\n"
        return subprocess.CompletedProcess(command, 0, out, "")

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    assert search(netlists, tmp_path / "search") == 0
    assert len(seen) == 10
    assert all(lines == spice.KIT_INIT for lines in seen)


@pytest.mark.parametrize("log, extra, says", [
    (None, ["--low", "0.7353"], "does not bracket"),
    ("supply = 1.8\n", [], "no figure t07"),
    (None, ["--k", "16"], "--k 16 is not 1 to 15"),
    (None, ["--corner", "slow"], "is not like tt_1v80_27"),
])
def test_search_failures_exit_with_an_error(monkeypatch, netlists, tmp_path, capsys, log, extra, says):
    monkeypatch.setattr(spice, "run", fake_run(0.7352567, log)[0])
    assert search(netlists, tmp_path / "search", *extra) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and says in error


def test_port_order_is_checked(monkeypatch, netlists, tmp_path, capsys):
    path = tmp_path / "gain_stage.spice"
    path.write_text(path.read_text().replace("c1 c2", "c2 c1"))
    monkeypatch.setattr(spice, "run", fake_run(0.7352567)[0])
    assert search(netlists, tmp_path / "search") == 1
    assert re.search(r"error: .*gain_stage has ports c2 c1", capsys.readouterr().err)


def test_bad_argument_exits_with_an_error(capsys):
    with pytest.raises(SystemExit) as stop:
        op_search.main(["a.spice", "--corner", "tt_1v80_27", "--k", "seven"])
    assert stop.value.code != 0
    assert "error: " in capsys.readouterr().err
