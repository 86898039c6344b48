import gdstk
import pytest

from addunit import floorplan
from addunit import layers as lay
from addunit import netlist
from addunit.cells import tiq_bank
from addunit.primitives import TAP_WIDTH


@pytest.fixture(scope="module")
def bank(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    (path,) = tiq_bank.write_all(design, folder)
    library = gdstk.read_gds(path)
    (top,) = library.top_level()
    return top


def labels(cell, layer):
    target = lay.LABEL_OF[layer]
    return {label.text: label.origin for label in cell.labels
            if (label.layer, label.texttype) == target}


# PLACEMENT

def test_comparators_in_table_order_at_one_pitch(design, bank):
    names = [reference.cell.name for reference in sorted(bank.references, key=lambda r: r.origin[1])]
    assert names == design.comparator_cells()
    ys = sorted(reference.origin[1] for reference in bank.references)
    steps = {round(b - a, 4) for a, b in zip(ys, ys[1:])}
    assert len(steps) == 1
    assert {reference.origin[0] for reference in bank.references} == {0.0}


def test_pitch_clears_the_next_comparator(design, bank):
    pitch = sorted(reference.origin[1] for reference in bank.references)[1]
    places = tiq_bank.pins(bank.references[0].cell)
    height = places["vdd"][1] - places["vss"][1] + TAP_WIDTH
    assert pitch == pytest.approx(height + floorplan.SLOT_GAP)
    assert floorplan.SLOT_GAP - lay.RULES["difftap.10"] >= lay.RULES["difftap.11"]


# PORTS

def test_ports_labelled_on_metal(design, bank):
    count = len(design.comparators)
    assert set(labels(bank, lay.MET2)) == {"vin", "vdd", "vss"}
    assert set(labels(bank, lay.MET1)) == {f"c{k}" for k in range(1, count + 1)}


def test_outputs_in_order_at_the_comparator_pitch_on_the_right_edge(design, bank):
    outputs = labels(bank, lay.MET1)
    xs = {round(outputs[f"c{k}"][0], 4) for k in range(1, len(design.comparators) + 1)}
    ys = [outputs[f"c{k}"][1] for k in range(1, len(design.comparators) + 1)]
    assert len(xs) == 1
    right = max(reference.bounding_box()[1][0] for reference in bank.references)
    assert xs.pop() > right
    pitch = sorted(reference.origin[1] for reference in bank.references)[1]
    assert all(b - a == pytest.approx(pitch) for a, b in zip(ys, ys[1:]))


def test_straps_left_of_every_comparator(bank):
    left = min(reference.bounding_box()[0][0] for reference in bank.references)
    for name, (x, _) in labels(bank, lay.MET2).items():
        assert x < left, name


# NETLIST

def test_bank_netlist_has_one_instance_for_each_comparator(design):
    lines = netlist.bank_lines(design)
    count = len(design.comparators)
    ports = " ".join(f"c{k}" for k in range(1, count + 1))
    assert f".subckt tiq_bank vin {ports} vdd vss" in lines
    calls = [line for line in lines if line.startswith("Xk")]
    assert calls == [f"Xk{k} vin c{k} vdd vss {name}"
                     for k, name in enumerate(design.comparator_cells(), start=1)]
    definitions = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert definitions == list(dict.fromkeys(design.comparator_cells())) + ["tiq_bank"]
    assert not any(" m=" in line.lower() for line in lines)
