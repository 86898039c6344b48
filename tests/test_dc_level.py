import re
from pathlib import Path

import numpy
import pytest

from addunit import dc_level, spice
from addunit.op_search import SearchError
from addunit.spice import SimulationError

DESIGN = Path(__file__).parent.parent / "designs" / "tiq_flash4.toml"
LOW, HIGH, STEP = 0.7200, 0.7300, 2e-5


def write_sweep(folder, vin, out, vdd=1.71, columns=None):
    columns = columns or ["v-sweep", "v(vdd)", "v(t7)"]
    rows = [" ".join(columns)]
    for x, y in zip(vin, out):
        values = {"v-sweep": x, "v(vdd)": vdd, "v(t7)": y}
        rows.append(" ".join(f"{values.get(name, 0.0):.9e}" for name in columns))
    (Path(folder) / "sweep.txt").write_text("\n".join(rows) + "\n")


def fake_run(level, vdd=1.71, count=None, columns=None):
    decks = []

    def run(lines, folder, name):
        decks.append(lines)
        fields = next(line for line in lines if line.startswith("dc vin ")).split()
        low, high, step = (float(text) for text in fields[2:5])
        vin = numpy.linspace(low, high, count or round((high - low) / step) + 1)
        out = numpy.clip((vin - level) * 2000 + vdd / 2, 0, vdd)
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_sweep(folder, vin, out, vdd, columns)
        return ""
    return run, decks


def sweep(netlists, folder, *extra):
    return dc_level.main(netlists + ["--corner", "ss_1v71_85", "--k", "7", "--low", str(LOW),
                                     "--high", str(HIGH), "--folder", str(folder),
                                     "--design", str(DESIGN), *extra])


# POINTS

@pytest.mark.parametrize("low, high, step, count", [
    (0.72, 0.73, 2e-5, 501),
    (0.72, 0.72002, 2e-5, 2),
    (0.0, 0.1, 2e-5, dc_level.MAX_POINTS),
])
def test_points_are_counted(low, high, step, count):
    assert dc_level.points(low, high, step) == count


@pytest.mark.parametrize("low, high, step, says", [
    (0.0, 0.10002, 2e-5, f"5002 points from 0.0000000 to 0.1000200 V; at most {dc_level.MAX_POINTS}"),
    (0.72, 0.73, 3e-5, "is not a whole number of 3e-05 V steps"),
    (0.72, 0.73, 0.0, "must be positive"),
    (0.72, 0.73, -2e-5, "must be positive"),
    (0.73, 0.73, 2e-5, "is not below the high end"),
    (0.73, 0.72, 2e-5, "is not below the high end"),
    (float("nan"), 0.73, 2e-5, "must be finite"),
])
def test_bad_sweep_is_refused(low, high, step, says):
    with pytest.raises(SearchError, match=re.escape(says)):
        dc_level.points(low, high, step)


# LEVEL FROM THE DATA

def data(vin, out, vdd=1.71):
    return {"v-sweep": numpy.array(vin), "v(vdd)": numpy.full(len(vin), vdd), "v(t7)": numpy.array(out)}


def test_level_is_interpolated_at_half_the_supply():
    found = dc_level.level(data([0.72, 0.7201, 0.7202], [0.0, 0.5, 1.71]), 7, "run")
    assert found == pytest.approx(0.7201 + 0.355 / 1.21 * 1e-4)


@pytest.mark.parametrize("out, says", [
    ([0.9, 1.0, 1.71], "t07 is above half the supply at the start of the sweep"),
    ([0.0, 0.5, 0.85], "t07 is below half the supply at the end of the sweep"),
    ([1.71, 0.5, 0.0], "t07 is above half the supply at the start of the sweep"),
])
def test_sweep_must_bracket_a_rise(out, says):
    with pytest.raises(SearchError, match=re.escape(says)):
        dc_level.level(data([0.72, 0.7201, 0.7202], out), 7, "run")


def test_missing_column_fails():
    record = data([0.72, 0.7201], [0.0, 1.71])
    del record["v(t7)"]
    with pytest.raises(SimulationError, match=re.escape("run: no column v(t7)")):
        dc_level.level(record, 7, "run")


# COMMAND LINE WITH A MOCKED NGSPICE

def test_sweep_prints_the_level(monkeypatch, netlists, level_ports, tmp_path, capsys):
    run, decks = fake_run(0.7253917)
    monkeypatch.setattr(spice, "run", run)
    assert sweep(netlists, tmp_path / "sweep") == 0

    printed = spice.figures(capsys.readouterr().out, ["t07_dc"])
    assert printed["t07_dc"] == pytest.approx(0.7253917, abs=1e-7)
    assert len(decks) == 1
    assert f"dc vin {LOW:.9g} {HIGH:.9g} {STEP:.9g}" in decks[0]
    assert "Xbank " + level_ports["tiq_bank"] + " tiq_bank" in decks[0]
    assert "Xgain " + level_ports["gain_stage"] + " gain_stage" in decks[0]


@pytest.mark.parametrize("run, extra, says", [
    (fake_run(0.7253917, count=400)[0], [], "400 points, not 501"),
    (fake_run(0.7253917, columns=["v-sweep", "v(vdd)"])[0], [], "no column v(t7)"),
    (fake_run(0.7100)[0], [], "above half the supply at the start"),
    (fake_run(0.7253917)[0], ["--k", "0"], "--k 0 is not 1 to 15"),
    (fake_run(0.7253917)[0], ["--corner", "slow"], "is not like tt_1v80_27"),
    (fake_run(0.7253917)[0], ["--step", "3e-5"], "not a whole number"),
])
def test_sweep_failures_exit_with_an_error(monkeypatch, netlists, tmp_path, capsys, run, extra, says):
    monkeypatch.setattr(spice, "run", run)
    assert sweep(netlists, tmp_path / "sweep", *extra) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and says in error


def test_missing_data_file_fails(monkeypatch, netlists, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", lambda lines, folder, name: "")
    assert sweep(netlists, tmp_path / "sweep") == 1
    assert "ngspice wrote no data" in capsys.readouterr().err


def test_netlist_without_the_gain_stage_fails(netlists, tmp_path, capsys):
    assert sweep(netlists[:1], tmp_path / "sweep") == 1
    assert "no netlist defines subcircuit gain_stage" in capsys.readouterr().err
