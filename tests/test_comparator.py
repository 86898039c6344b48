from pathlib import Path

import klayout.db as kdb
import pytest

from addunit import netlist
from addunit.cells import comparator
from addunit import design as design_module
from addunit import layers as lay

DESIGN = Path(__file__).parent / "cases" / "design_ok.toml"
STAGES = ("unit", "minimum")


@pytest.fixture(scope="module", params=STAGES)
def layouts(request, tmp_path_factory):
    design = design_module.load(DESIGN)
    design = design.with_units(design.units["nfet"], design.units["pfet"], request.param)
    folder = tmp_path_factory.mktemp(request.param)
    result = {}
    for path in comparator.write_all(design, folder):
        layout = kdb.Layout()
        layout.read(str(path))
        result[path.stem] = layout
    return design, result


def region(layout, layer):
    cell = layout.top_cell()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def um(value, layout):
    return round(value * layout.dbu, 4)


def rows(layout):
    """Each diffusion island as (kind, gates left to right), gates as (x, W, L) in um."""
    gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
    well = region(layout, lay.NWELL)
    found = []
    for island in region(layout, lay.DIFF).merged().each():
        kind = "pfet" if (kdb.Region(island) & well).area() else "nfet"
        boxes = sorted(gate.bbox() for gate in gates.interacting(kdb.Region(island)).each())
        found.append((kind, [(um(b.center().x, layout), um(b.height(), layout), um(b.width(), layout))
                             for b in boxes]))
    return found


def test_unit_order_keeps_both_centroids_mid_row():
    assert comparator.unit_order(4) == ["a", "a", "b", "a", "a"]
    assert comparator.unit_order(1) == ["a", "b"]
    assert comparator.unit_order(3) == ["a", "a", "b", "a"]


def test_gate_count_matches_netlist(layouts):
    design, found = layouts
    assert len(found) == len(design.comparators) == 15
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
        assert texts == {"vin": lay.MET1_LABEL, "out": lay.MET2_LABEL,
                         "vdd": lay.MET1_LABEL, "vss": lay.MET1_LABEL}, name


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


def test_every_row_has_its_own_size_and_hand_pitch(layouts):
    design, found = layouts
    for name, layout in found.items():
        for kind in ("nfet", "pfet"):
            expected = {(design.units[kind].w, design.units[kind].l)}
            if design.second_stage_size != "unit":
                expected.add((design.second_stage[kind].w, design.second_stage[kind].l))
            drawn = set()
            kind_rows = [gates for row_kind, gates in rows(layout) if row_kind == kind]
            assert len(kind_rows) == len(expected), (name, kind)
            for gates in kind_rows:
                sizes = {(w, l) for _, w, l in gates}
                assert len(sizes) == 1, (name, kind, sizes)
                drawn |= sizes
                hand = round(gates[0][2] + 2 * 0.055 + 0.17, 4)
                steps = {round(b[0] - a[0], 4) for a, b in zip(gates, gates[1:])}
                assert steps == {hand}, (name, kind, steps)
                assert lay.gate_pitch(gates[0][2]) == pytest.approx(hand)
            assert drawn == expected, (name, kind)
