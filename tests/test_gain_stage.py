from pathlib import Path

import klayout.db as kdb
import pytest

from addunit import design as design_module
from addunit import floorplan
from addunit import layers as lay
from addunit import netlist
from addunit.cells import gain_stage, tiq_bank

from drawn import labels, read_layout, region

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def layout(design, tmp_path_factory):
    return read_layout(gain_stage.write_all, design, tmp_path_factory.mktemp("gain_stage"))


def bank_inputs(design):
    bank = tiq_bank.draw_bank(design)
    return {label.text: round(label.origin[1], 4) for label in bank.labels
            if (label.layer, label.texttype) == lay.MET1_LABEL}


# PORTS

def test_ports_labelled_on_metal(design, layout):
    count = len(design.comparators)
    assert set(labels(layout, lay.MET2)) == {"vdd", "vss"}
    assert set(labels(layout, lay.MET1)) == ({f"c{k}" for k in range(1, count + 1)}
                                             | {f"t{k}" for k in range(1, count + 1)})


def test_inputs_and_outputs_at_the_bank_heights_on_the_edges(design, layout):
    dbu = layout.dbu
    box = layout.top_cell().bbox()
    metal = region(layout, lay.MET1)
    found = labels(layout, lay.MET1)
    for k, y in enumerate(bank_inputs(design).values(), start=1):
        for name, edge in ((f"c{k}", box.left), (f"t{k}", box.right)):
            x, y_label = found[name]
            assert round(y_label * dbu, 4) == y, name
            (line,) = metal.interacting(kdb.Region(kdb.Box(x - 1, y_label - 1, x + 1, y_label + 1))).each()
            assert edge in (line.bbox().left, line.bbox().right), name
    assert box.left == 0


# DEVICES

def test_one_gate_for_each_device(design, layout):
    gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
    schematic = [line for line in netlist.gain_stage_lines(design) if line.startswith("X")]
    assert gates.count() == len(schematic) == 4 * len(design.comparators)
    assert (gates & region(layout, lay.NWELL)).count() == len(schematic) // 2
    sizes = {(round(gate.bbox().width() * layout.dbu, 4), round(gate.bbox().height() * layout.dbu, 4))
             for gate in gates.each()}
    assert sizes == {(design_module.MIN_LENGTH, design_module.MIN_WIDTH)}


def test_wells_clear_the_bank_across_the_abutment(layout):
    left = region(layout, lay.NWELL).bbox().left * layout.dbu
    assert left + floorplan.EDGE_MARGIN >= lay.RULES["nwell.2a"]


# INPUTS

def test_missing_sizing_table_fails(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text((CASES / "design_ok.toml").read_text())
    with pytest.raises(design_module.DesignError, match="no sizing table"):
        gain_stage.draw_gain_stage(design_module.load(path))
    assert gain_stage.main([str(path), str(tmp_path / "out")]) == 1
    assert "no sizing table; run make sizing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
