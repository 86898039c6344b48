import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from drawn import first_stage, garbled, write

from addunit import design as design_module
from addunit import layers as lay
from addunit.cells import comparator
from addunit.checks import centroid
from addunit.checks.gds import CheckError
from addunit.floorplan import RING_GAP
from addunit.primitives import TAP_WIDTH, VIA_PAD, Canvas, draw_row, guard_ring, row_geometry, via1

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "tiq_flash4.toml"
PITCH = 0.63                  # gate pitch at L = 0.35 um


# TEST LAYOUTS

def draw_pair(cell, nfet_units, pfet_units, shift=0.0, labels=("vin", "vss", "vdd")):
    """An nfet row with a pfet row mirrored above it, the pfet centroid moved right by shift."""
    plans = {"nfet": first_stage("nfet", nfet_units), "pfet": first_stage("pfet", pfet_units)}
    n_geo, p_geo = (row_geometry(plans[kind]) for kind in ("nfet", "pfet"))
    t = TAP_WIDTH
    p_dx = n_geo.centroid["a"] - p_geo.centroid["a"] + shift
    p_dy = n_geo.ring_inner[3] + t + RING_GAP + p_geo.ring_inner[3] + t
    bands = {"nfet": Canvas(cell), "pfet": Canvas(cell).placed(dx=p_dx, dy=p_dy, mirror=True)}
    rails = {}
    for kind, geometry in (("nfet", n_geo), ("pfet", p_geo)):
        draw_row(bands[kind], plans[kind])
        _, rails[kind] = guard_ring(bands[kind], geometry.ring_inner, kind, rail_side="bottom")

    # vin between the gate bars, mid between the drain bars
    canvas = bands["nfet"]
    xc = n_geo.centroid["a"]
    gate_y = (n_geo.bar_y["vin"], p_dy - p_geo.bar_y["vin"])
    canvas.rect(lay.MET1, xc - 0.14, gate_y[0], xc + 0.14, gate_y[1])
    mid_x = xc - 0.5
    mid_y = (n_geo.bar_y["mid"], p_dy - p_geo.bar_y["mid"])
    for y in mid_y:
        via1(canvas, mid_x, y)
    canvas.rect(lay.MET2, mid_x - VIA_PAD / 2, mid_y[0] - 0.16, mid_x + VIA_PAD / 2, mid_y[1] + 0.16)

    if "vin" in labels:
        canvas.label(lay.MET1, "vin", xc, sum(gate_y) / 2)
    if "vss" in labels:
        canvas.label(lay.MET1, "vss", xc, rails["nfet"])
    if "vdd" in labels:
        bands["pfet"].label(lay.MET1, "vdd", xc - p_dx, rails["pfet"])
    return n_geo




def pair_file(folder, shift, name="pair"):
    cell = gdstk.Cell(name)
    draw_pair(cell, 4, 2, shift)
    return write(folder, name, cell)


def run(capsys, *paths):
    status = centroid.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# OFFSET LIMIT

def test_offset_of_one_pitch_passes(tmp_path, capsys):
    path = pair_file(tmp_path, PITCH)
    [found] = centroid.check(path).comparators
    assert found.pitch == pytest.approx(PITCH)
    assert found.offset == pytest.approx(PITCH, abs=1e-6)
    assert found.ok
    status, lines, _ = run(capsys, path)
    assert status == 0
    assert lines[0].startswith("pair: ") and lines[0].endswith("1.000 pitch, ok")
    assert lines[-1].startswith("centroid: PASS")


def test_offset_of_one_pitch_and_5nm_fails(tmp_path, capsys):
    path = pair_file(tmp_path, PITCH + 0.005)
    [found] = centroid.check(path).comparators
    assert found.offset == pytest.approx(PITCH + 0.005, abs=1e-6)
    assert not found.ok
    status, lines, _ = run(capsys, path)
    assert status == 1
    assert "FAIL: centroid offset" in lines[0]
    assert lines[-1].startswith("centroid: FAIL")


@pytest.mark.parametrize("large_left", [True, False])
def test_worst_comparator_first(tmp_path, capsys, large_left):
    small, large = gdstk.Cell("comp_small"), gdstk.Cell("comp_large")
    draw_pair(small, 4, 2, 0.1)
    draw_pair(large, 4, 2, 0.3)
    top = gdstk.Cell("top")
    left, right = (large, small) if large_left else (small, large)
    top.add(gdstk.Reference(left, (0, 0)), gdstk.Reference(right, (20, 0)))
    status, lines, _ = run(capsys, write(tmp_path, "two", top, small, large))
    assert status == 0
    origin = "0.000" if large_left else "20.000"
    assert lines[0].startswith(f"comp_large at ({origin}, 0.000): ")
    assert "offset 0.300 um" in lines[0]
    assert lines[1].startswith("comp_small at ") and "offset 0.100 um" in lines[1]


# ROWS OF NAMED CELLS

def pair_beside_a_gate(folder):
    """An off-centre pair two levels down, and a one-finger row beside it with no dummies."""
    pair, gate = gdstk.Cell("comp_a"), gdstk.Cell("logic")
    draw_pair(pair, 4, 2, 0.3)
    canvas = Canvas(gate)
    canvas.rect(lay.DIFF, 0, 0, 1.0, 0.5)
    canvas.rect(lay.POLY, 0.4, -0.2, 0.55, 0.7)
    block = gdstk.Cell("block")
    block.add(gdstk.Reference(pair, (0, 5)))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(block, (3, 0)), gdstk.Reference(gate, (30, 0)))
    return write(folder, "nested", top, block, pair, gate)


def test_rows_outside_the_named_cells_are_counted_not_checked(tmp_path, capsys):
    status, lines, _ = run(capsys, "--cells", "comp_*", pair_beside_a_gate(tmp_path))
    assert status == 0
    assert lines[0].startswith("comp_a at (3.000, 5.000): ") and "offset 0.300 um" in lines[0]
    assert lines[1].endswith("1 row outside cells named comp_* not checked (logic 1)")
    assert lines[-1] == "centroid: PASS, 1 comparator and 2 rows in 1 file"


def test_every_row_is_checked_without_a_pattern(tmp_path):
    with pytest.raises(CheckError, match="logic at .* has 1 gate fingers, too few for a dummy"):
        centroid.check(pair_beside_a_gate(tmp_path))


def test_pattern_that_names_no_row_fails(tmp_path, capsys):
    path = pair_beside_a_gate(tmp_path)
    status, lines, errors = run(capsys, "--cells", "tiq_comp_*", path)
    assert status == 2
    assert "no row of gate fingers lies in a cell named tiq_comp_*" in errors
    assert lines == ["centroid: FAIL, 1 of 1 file could not be checked"]


# END DUMMIES

def cut_dummy_gate_to_vin(cell, n_geo):
    """Cut the left nfet dummy's li bridge to its outer strip and strap its gate to the vin bar."""
    bottom, top = n_geo.bar_y["contact"]
    y = (bottom + top) / 2
    x = n_geo.contact_x[0]
    remove(cell, lay.LI, ((n_geo.strip_x[0] + x) / 2, y))
    canvas = Canvas(cell)
    canvas.box(lay.MCON, x, y, 0.17, 0.17)
    canvas.rect(lay.MET1, x - 0.115, bottom - 0.06, x + 0.115, n_geo.bar_y["vin"])
    return "gate on vin"


def cut_outer_strip(cell, n_geo):
    """Shorten the li of the left nfet dummy's outer strip so that it no longer reaches the ring."""
    x = n_geo.strip_x[0]
    remove(cell, lay.LI, (x, n_geo.ring_inner[1]))
    Canvas(cell).rect(lay.LI, x - 0.085, 0.0, x + 0.085, n_geo.bar_y["contact"][1])
    return "gate on an unlabelled net, left side on an unlabelled net"


def remove(cell, layer, point):
    found = [polygon for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer and polygon.contain(point)]
    assert len(found) == 1
    cell.remove(*found)


@pytest.mark.parametrize("fault", [cut_dummy_gate_to_vin, cut_outer_strip])
def test_end_finger_not_a_dummy(tmp_path, capsys, fault):
    cell = gdstk.Cell("pair")
    reason = fault(cell, draw_pair(cell, 4, 2))
    status, lines, _ = run(capsys, write(tmp_path, "pair", cell))
    assert status == 1
    [line] = [line for line in lines if "not a dummy" in line and not line.startswith("centroid:")]
    assert line.startswith("pair nfet row ")
    assert line.endswith(f"left end at x 0.315 um is not a dummy ({reason})")
    assert lines[-1] == "centroid: FAIL, 1 row end not a dummy"


# FILES THAT CANNOT BE CHECKED

def no_fingers(folder):
    cell = gdstk.Cell("ring")
    guard_ring(Canvas(cell), (0, 0, 4, 2), "nfet", rail_side="bottom")
    return write(folder, "ring", cell)


def without(label):
    def make(folder):
        cell = gdstk.Cell("pair")
        draw_pair(cell, 4, 2, labels={"vin", "vss", "vdd"} - {label})
        return write(folder, "pair", cell)
    return make




def truncated(folder):
    whole = pair_file(folder, 0.0).read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("make, message", [
    (lambda folder: folder / "absent.gds", "no such file"),
    (garbled, "not a readable GDS"),
    (truncated, "not a readable GDS"),
    (no_fingers, "no gate fingers"),
    (without("vin"), "no vin label"),
    (without("vss"), "no vss label"),
    (without("vdd"), "no vdd label"),
])
def test_unreadable_layouts_fail(tmp_path, capsys, make, message):
    path = make(tmp_path)
    with pytest.raises(CheckError, match=message):
        centroid.check(path)
    status, lines, errors = run(capsys, path)
    assert status == 2
    assert f"centroid: error: {path}: " in errors and message in errors
    assert lines == ["centroid: FAIL, 1 of 1 file could not be checked"]


# DRAWN COMPARATORS

def test_fifteen_comparators_pass(comparator_files):
    paths = comparator_files
    assert len(paths) == 15
    result = subprocess.run([sys.executable, "-m", "addunit.checks.centroid", *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(lines) == 16 and all(line.endswith(", ok") for line in lines[:15])
    assert lines[-1] == "centroid: PASS, 15 comparators and 60 rows in 15 files"


def left_diffusion_edge(path):
    layout = kdb.Layout()
    layout.read(str(path))
    diffusion = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*lay.DIFF)))
    return diffusion.bbox().left * layout.dbu


# Hand figures for tiq_comp_n13p2 drawn with a unit of W = 1 um, L = 0.35 um, whatever unit the
# design takes. The nfet first-stage row holds 13 units, so 28 gates with
# dummies, and gate j sits (j + 0.5) x 0.63 um from the row's first strip. The row's placement
# offset is read from the GDS: the nfet diffusion's left edge is at x = 0.740 um and reaches
# 0.265 um (licon.11 + licon.1 + licon.5) beyond gate 0, whose left edge is 0.315 - 0.175 =
# 0.140 um right of the first strip, so that strip is at 0.740 + 0.265 - 0.140 = 0.865 um.
#
# Minimum second stage: every unit of both first-stage rows is "a".
#   nfet gates 1..26, mean j + 0.5 = 14, x = 0.865 + 14 x 0.63 = 9.685 um
#   pfet gates 1..4, mean j + 0.5 = 3, row centroid 1.89 um, placed onto the nfet centroid
# Unit second stage: unit_order(13) = a x 7, b, a x 6 and unit_order(2) = a, b, a.
#   unit i holds gates 2i + 1 and 2i + 2, mean (2i + 2) x 0.63
#   nfet: i in 0..6 and 8..13, sum 84, mean (2 x 84 / 13 + 2) x 0.63 = 9.401538 um,
#     x = 0.865 + 9.401538 = 10.266538 um
#   pfet: i = 0 and 2, row centroid (2 x 1 + 2) x 0.63 = 2.52 um; the row is moved by
#     9.401538 - 2.52 = 6.881538 um, which the 5 nm grid rounds to 6.880 um,
#     x = 0.865 + 6.880 + 2.52 = 10.265 um, offset 0.001538 um
HAND = {
    "minimum": (9.685, 9.685, 0.0),
    "unit": (10.266538, 10.265, 0.001538),
}


@pytest.mark.parametrize("stage", ["minimum", "unit"])
def test_hand_centroids_of_n13p2(tmp_path, stage):
    unit = design_module.Unit(1.0, 0.35)
    design = design_module.load(DESIGN).with_units(unit, unit, stage)
    path = write(tmp_path, stage, comparator.draw_comparator(design, 13, 2))
    assert left_diffusion_edge(path) == pytest.approx(0.740)

    [found] = centroid.check(path).comparators
    nfet_x, pfet_x, offset = HAND[stage]
    assert found.nfet_x == pytest.approx(nfet_x, abs=1e-3)
    assert found.pfet_x == pytest.approx(pfet_x, abs=1e-3)
    assert found.offset == pytest.approx(offset, abs=1e-3)
    assert found.pitch == pytest.approx(PITCH, abs=1e-3)
    assert (len(found.nfet), len(found.pfet)) == (26, 4)
    assert found.ok
