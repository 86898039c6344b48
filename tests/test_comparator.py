from pathlib import Path

import klayout.db as kdb
import pytest

from addunit import comparator, netlist
from addunit import design as design_module
from addunit import layers as lay

DESIGN = Path(__file__).parent.parent / "designs" / "tiq_flash4.toml"


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    design = design_module.load(DESIGN)
    folder = tmp_path_factory.mktemp("gds")
    result = {}
    for path in comparator.write_all(design, folder):
        layout = kdb.Layout()
        layout.read(str(path))
        result[path.stem] = layout
    return design, result


def region(layout, layer):
    cell = layout.top_cell()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def test_unit_order_keeps_both_centroids_mid_row():
    assert comparator.unit_order(4) == ["a", "a", "b", "a", "a"]
    assert comparator.unit_order(1) == ["a", "b"]
    assert comparator.unit_order(3) == ["a", "a", "b", "a"]


def test_gate_count_matches_netlist(layouts):
    design, found = layouts
    for mn, mp in design.comparators:
        layout = found[design_module.comparator_name(mn, mp)]
        gates = region(layout, lay.POLY) & region(layout, lay.DIFF)
        inside_well = gates & region(layout, lay.NWELL)
        schematic = [line for line in netlist.comparator_lines(design, mn, mp) if line.startswith("X")]
        pfets = sum(1 for line in schematic if "pfet" in line)
        assert gates.count() == len(schematic)
        assert inside_well.count() == pfets


def test_ports_are_labelled_on_metal(layouts):
    _, found = layouts
    for name, layout in found.items():
        texts = {}
        for layer in (lay.MET1_LABEL, lay.MET2_LABEL):
            for shape in layout.top_cell().shapes(layout.layer(*layer)).each():
                texts[shape.text.string] = layer
        assert set(texts) == {"vin", "out", "vdd", "vss"}, name


def test_every_vertex_on_grid(layouts):
    _, found = layouts
    grid = round(lay.GRID / 0.001)
    for name, layout in found.items():
        checked = 0
        for index in layout.layer_indexes():
            for shape in layout.top_cell().shapes(index).each():
                if shape.is_text():
                    continue
                for point in shape.polygon.each_point_hull():
                    assert point.x % grid == 0 and point.y % grid == 0, name
                    checked += 1
        assert checked > 1000, name


def test_drawn_gate_pitch_is_the_hand_figure(layouts):
    design, found = layouts
    for name, layout in found.items():
        gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
        well = region(layout, lay.NWELL)
        for kind, row in (("nfet", gates - well), ("pfet", gates & well)):
            unit = design.units[kind]
            hand = unit.l + 2 * 0.055 + 0.17
            xs = sorted(p.bbox().center().x * layout.dbu for p in row.each())
            steps = {round(b - a, 4) for a, b in zip(xs, xs[1:])}
            assert steps == {round(hand, 4)}, (name, kind, steps)
            assert lay.gate_pitch(unit.l) == pytest.approx(hand)
