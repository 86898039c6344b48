from pathlib import Path

import pytest

from addunit import capacitance
from addunit.spice import SimulationError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "extracted_small.spice"


@pytest.mark.parametrize("text, farads", [("2.401e-17", 2.401e-17), ("5f", 5e-15), ("1.5fF", 1.5e-15),
                                          ("0.2p", 2e-13), (".5e-15", 5e-16)])
def test_values_are_read(text, farads):
    assert capacitance.value(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["abc", "1x", "", "1e-15.2"])
def test_bad_values_fail(text):
    with pytest.raises(SimulationError, match="here"):
        capacitance.value(text, "here")


def test_capacitors_on_a_node_in_either_column():
    ports, capacitors = capacitance.read(SMALL)
    assert ports == ["vin", "out", "vdd", "vss"]
    found = capacitance.on_node(capacitors, "vin")
    # hand sum: 2 fF to vdd, 3 fF to vss (vin second on its line), 0.5 fF on the continued line
    assert found == pytest.approx({"vdd": 2e-15, "vss": 3e-15, "out": 0.5e-15})
    assert sum(found.values()) == pytest.approx(5.5e-15)


def test_node_without_capacitor_fails():
    _, capacitors = capacitance.read(SMALL)
    with pytest.raises(SimulationError, match="no capacitor on c7"):
        capacitance.on_node(capacitors, "c7")


@pytest.mark.parametrize("text, says", [
    (None, "no such netlist"),
    ("C0 vin vdd 2e-15\n", "no .subckt line"),
    (".subckt small vin vdd\nX0 vin vdd vdd vdd model\n.ends\n", "no capacitor lines"),
    (".subckt small vin vdd\nC0 vin 2e-15\n.ends\n", "without two nodes"),
    (".subckt small vin vdd\nC0 vin vdd two\n.ends\n", "not a capacitance"),
    (".subckt a vin\n.ends\n.subckt b vin\nC0 vin 0 1f\n.ends\n", "a second subcircuit"),
])
def test_bad_netlists_fail(tmp_path, text, says):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=says):
        capacitance.read(path)


def test_second_simulation_gives_the_summed_wiring(tmp_path):
    _, capacitors = capacitance.read(SMALL)
    assert capacitance.wiring_by_ac(capacitors, "vin", tmp_path) == pytest.approx(5.5e-15, rel=1e-4)


def test_netlist_without_the_node_fails(tmp_path, capsys):
    assert capacitance.main([str(SMALL), "c7", str(tmp_path)]) == 1
    assert "c7 is not a port" in capsys.readouterr().err
