import re
from pathlib import Path

import numpy
import pytest

from addunit import design, spice
from addunit.design import DesignError
from addunit.spice import SimulationError

DECK = ["* deck check", "V1 a 0 1", "R1 a 0 1k"]
CONTROL = [".control", "set num_threads=1", "op", 'echo "va = $&v(a)"', ".endc"]


# CORNERS AND KIT

@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_1v80_27", "tt", 1.8, 27),
    ("ss_1v71_m40", "ss", 1.71, -40),
])
def test_corner_is_parsed(name, process, vdd, temp):
    where = design.corner(name)
    assert (where.name, where.process, where.temp) == (name, process, temp)
    assert where.vdd == pytest.approx(vdd)


def test_corner_name_must_match():
    with pytest.raises(DesignError, match=re.escape("'slow' is not like tt_1v80_27")):
        design.corner("slow")


def test_missing_kit_is_refused():
    with pytest.raises(DesignError, match="kit 'nokit' has no"):
        spice.library("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DesignError, match="PDK_ROOT is not set"):
        spice.library("sky130A")


# DATA FILES

def test_table_gives_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" v-sweep  v(t0)\n 0.0  0.1\n 0.1  1.7\n")
    data = spice.table(path)
    assert list(data) == ["v-sweep", "v(t0)"]
    assert list(data["v(t0)"]) == [0.1, 1.7]


@pytest.mark.parametrize("text, says", [
    (None, "ngspice wrote no data"),
    ("", "empty data file"),
    ("v-sweep v(t0)\n", "no data rows"),
    ("v-sweep v(t0) v(t1)\n0.0 0.1 0.2\n0.1 0.2\n", "run.dat:3: 2 values for 3 columns"),
    ("v-sweep v(t0)\n0.0 0.1\n0.1 0.2x\n", "run.dat:3: not a number in '0.1 0.2x'"),
])
def test_bad_table_fails(tmp_path, text, says):
    path = tmp_path / "run.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=re.escape(says)):
        spice.table(path)


# FIGURES IN THE LOG

def test_figures_are_read():
    log = "Circuit: * unit\nvm = 8.9e-01\n  vtn = 0.45  \nvtp = -0.4\n"
    assert spice.figures(log, ["vm", "vtn"]) == {"vm": 0.89, "vtn": 0.45}


@pytest.mark.parametrize("log, says", [
    ("vm = 0.9\n", "unit: no figure vtn"),
    ("vm = 0.9\nvtn = \n", "unit: no figure vtn"),
    ("vm = 0.9\nvtn = abc\n", "unit: 'vtn = abc' is not a number"),
])
def test_bad_figures_fail(log, says):
    with pytest.raises(SimulationError, match=re.escape(says)):
        spice.figures(log, ["vm", "vtn"], "unit")


# CROSSINGS

@pytest.mark.parametrize("y, level, rising, expected", [
    ([0.0, 0.2, 0.4, 0.6, 0.8, 1.0], 0.5, True, 0.25),
    ([1.0, 0.8, 0.6, 0.4, 0.2, 0.0], 0.7, False, 0.15),
    ([0.0, 0.6, 0.0, 0.6, 0.0, 0.6], 0.3, True, 0.05),
    ([0.0, 0.6, 0.0, 0.6, 0.0, 0.6], 0.3, False, 0.15),
])
def test_crossing_is_interpolated(y, level, rising, expected):
    x = numpy.linspace(0, 0.5, 6)
    assert spice.crossing(x, numpy.array(y), level, rising, "t") == pytest.approx(expected)


@pytest.mark.parametrize("y, level, rising, says", [
    ([0.0, 0.2, 0.4, 0.6, 0.8, 1.0], 1.2, True, "t does not rise through 1.2000 V in 0.0000 to 0.5000"),
    ([0.0, 0.2, 0.4, 0.6, 0.8, 1.0], 0.5, False, "t does not fall through 0.5000 V"),
    ([1.0, 0.8, 0.6, 0.4, 0.2, 0.0], 0.5, True, "t does not rise through 0.5000 V"),
    ([1.0, 0.8, 0.6, 0.4, 0.2, 0.0], -0.1, False, "t does not fall through -0.1000 V"),
])
def test_missed_crossing_fails(y, level, rising, says):
    x = numpy.linspace(0, 0.5, 6)
    with pytest.raises(SimulationError, match=re.escape(says)):
        spice.crossing(x, numpy.array(y), level, rising, "t")


# NGSPICE RUNS

def test_run_returns_the_log(tmp_path):
    log = spice.run(DECK + CONTROL, tmp_path, "good")
    assert spice.figures(log, ["va"]) == {"va": 1.0}
    assert (tmp_path / "good.out").read_text() == log


# The kit's mode is read from the run folder's start-up file, before the deck; ngspice reports the
# variable as unknown when the file is not read.
def test_run_starts_ngspice_in_the_kit_mode(tmp_path):
    control = CONTROL[:-1] + ['echo "behaviour = $ngbehavior"', CONTROL[-1]]
    log = spice.run(DECK + control, tmp_path, "mode")
    assert (tmp_path / ".spiceinit").read_text().splitlines() == spice.KIT_INIT
    assert "set ngbehavior=hsa" in spice.KIT_INIT
    assert re.search(r"^behaviour = hsa$", log, re.MULTILINE)


def test_kit_mode_replaces_a_stale_start_up_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    spice.run(DECK + CONTROL, tmp_path, "stale")
    assert (tmp_path / ".spiceinit").read_text().splitlines() == spice.KIT_INIT


# signoff writes .spiceinit into each of its run folders for sky130; the fixture is one of them,
# taken from a run of the thresholds bench. Its last line adds the project's root to the source
# path and has no bearing on the models.
def test_kit_mode_is_the_sign_off_start_up():
    fixture = Path(__file__).parent / "fixtures" / "signoff_sky130.spiceinit"
    lines = fixture.read_text().splitlines()
    assert lines[-1].startswith("setcs sourcepath = ")
    assert lines[:-1] == spice.KIT_INIT


# ngspice drops an instance line it cannot read and skips an unknown control command with
# only a message, and still exits 0.
@pytest.mark.parametrize("netlist, command", [
    (["Xbad a 0 nosuch"], []),
    (["R2 a 0 {1k"], []),
    ([".tempp 27"], []),
    (["R2 a 0"], []),
    ([], ["altr v1 dc = 2"]),
], ids=["unknown_subcircuit", "open_brace", "unknown_dot_card", "resistor_without_value", "unknown_command"])
def test_bad_deck_names_the_deck(tmp_path, netlist, command):
    lines = DECK + netlist + CONTROL[:2] + command + CONTROL[2:]
    with pytest.raises(SimulationError, match=re.escape(f"{tmp_path / 'bad.sp'}: ngspice failed")):
        spice.run(lines, tmp_path, "bad")


def test_record_needs_its_columns_and_rising_time(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 2.0\n")
    assert list(spice.record(path, ["v(a)"])["v(a)"]) == [1.0, 2.0]
    with pytest.raises(spice.SimulationError, match="no column v\\(b\\)"):
        spice.record(path, ["v(a)", "v(b)"])
    path.write_text(" time v(a)\n 1.0 1.0\n 1.0 2.0\n")
    with pytest.raises(spice.SimulationError, match="time does not rise"):
        spice.record(path, ["v(a)"])
