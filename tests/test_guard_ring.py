import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from drawn import first_stage, garbled, write

from addunit import layers as lay
from addunit.checks import guard_ring
from addunit.checks.gds import CheckError
from addunit.primitives import TAP_WIDTH, Canvas, draw_row, row_geometry
from addunit.primitives import guard_ring as draw_ring

ROOT = Path(__file__).parents[1]


# TEST LAYOUTS

def draw_rows(cell, kind="nfet", units=4, count=1, ring_kind=None):
    """count rows side by side in one ring; return the ring's inner box."""
    plan = first_stage(kind, units)
    geometry = row_geometry(plan)
    x0, y0, x1, y1 = geometry.ring_inner
    step = x1 - x0 + 0.5
    for index in range(count):
        draw_row(Canvas(cell, dx=index * step), plan)
    inner = (x0, y0, x1 + (count - 1) * step, y1)
    draw_ring(Canvas(cell), inner, ring_kind or kind, rail_side="bottom")
    return inner


def remove(cell, layer, keep):
    """Remove the polygons of one layer whose bounding-box centre fails keep."""
    found = []
    for polygon in cell.polygons:
        (ax, ay), (bx, by) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == layer and not keep((ax + bx) / 2, (ay + by) / 2):
            found.append(polygon)
    cell.remove(*found)
    return len(found)


def drop_bottom_contacts(cell, inner, start, length):
    """Remove the bottom-side ring contacts centred between start and start + length from the corner."""
    x0, y0 = inner[0], inner[1]

    def keep(x, y):
        return not (y0 - TAP_WIDTH < y < y0 and x0 + start <= x <= x0 + start + length)
    return remove(cell, lay.LICON, keep)




def run(capsys, *paths):
    status = guard_ring.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def faults(lines):
    return [line for line in lines if " row x " in line]


# RINGS

def test_closed_rings_pass(tmp_path, capsys):
    cell = gdstk.Cell("rows")
    draw_rows(cell, "nfet")
    pfet = gdstk.Cell("pfet")
    draw_rows(pfet, "pfet")
    cell.add(gdstk.Reference(pfet, (0, 6)))
    status, lines, _ = run(capsys, write(tmp_path, "rows", cell, pfet))
    assert status == 0
    assert sorted(line.split(": ")[0] for line in lines[:2]) == ["pfet at (0.000, 6.000)", "rows"]
    assert all(": 1 row, 1 in closed rings, largest uncontacted stretch " in line and line.endswith(", ok")
               for line in lines[:2])
    assert lines[-1].startswith("guard_ring: PASS")


def test_gap_in_a_side_is_not_a_closed_ring(tmp_path, capsys):
    cell = gdstk.Cell("gap")
    x0, y0, x1, y1 = draw_rows(cell)
    middle = (y0 + y1) / 2
    taps = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == lay.TAP]
    cell.remove(*taps)
    cut = gdstk.rectangle((x0 - TAP_WIDTH - 0.01, middle - 0.05), (x0 + 0.01, middle + 0.05))
    cell.add(*gdstk.boolean(taps, cut, "not", layer=lay.TAP[0], datatype=lay.TAP[1]))
    status, lines, _ = run(capsys, write(tmp_path, "gap", cell))
    assert status == 1
    assert lines[0] == "gap: 1 row, none in a closed ring, FAIL"
    [fault] = faults(lines)
    assert fault.startswith("gap nfet row ") and fault.endswith(": not in a closed ring of tap")


def test_uncontacted_side_fails(tmp_path, capsys):
    cell = gdstk.Cell("bare")
    inner = draw_rows(cell)
    assert drop_bottom_contacts(cell, inner, 0.2, 1.0) == 3
    status, lines, _ = run(capsys, write(tmp_path, "bare", cell))
    assert status == 1

    # The 7.35 um side holds 21 contacts at 0.34 um pitch, the first centred 0.275 um from the
    # corner. Without the first three, the fourth contact's edge is 0.275 + 3 x 0.34 - 0.085 =
    # 1.21 um from the corner.
    [fault] = faults(lines)
    assert fault.endswith("bottom side of its ring uncontacted over 1.210 um (limit 1.000 um)")


def test_side_without_contacts_fails(tmp_path, capsys):
    cell = gdstk.Cell("bare")
    x0, y0, x1, y1 = draw_rows(cell, units=1)
    remove(cell, lay.LICON, lambda x, y: not (x0 - TAP_WIDTH < x < x0 and y0 < y < y1))
    status, lines, _ = run(capsys, write(tmp_path, "bare", cell))
    assert status == 1
    assert [line.split(": ")[-1] for line in faults(lines)] == ["left side of its ring has no contact"]


def test_two_rows_in_one_ring_fail(tmp_path, capsys):
    cell = gdstk.Cell("shared")
    draw_rows(cell, count=2)
    status, lines, _ = run(capsys, write(tmp_path, "shared", cell))
    assert status == 1
    found = faults(lines)
    assert len(found) == 2 and all(line.endswith(": shares its ring with another row") for line in found)


@pytest.mark.parametrize("kind, wrong", [("nfet", "n-tap"), ("pfet", "p-tap")])
def test_wrong_tap_kind_fails(tmp_path, capsys, kind, wrong):
    cell = gdstk.Cell("wrong")
    x0, y0, x1, y1 = draw_rows(cell, kind, ring_kind="pfet" if kind == "nfet" else "nfet")
    remove(cell, lay.NWELL, lambda x, y: False)
    if kind == "pfet":
        Canvas(cell).rect(lay.NWELL, x0, y0, x1, y1)
    status, lines, _ = run(capsys, write(tmp_path, "wrong", cell))
    assert status == 1
    [fault] = faults(lines)
    assert fault.startswith(f"wrong {kind} row ")
    assert fault.endswith(f": wrong tap kind, {wrong} ring where {guard_ring.NEEDED[kind]} is needed")


@pytest.mark.parametrize("long_left", [True, False])
def test_worst_comparator_first(tmp_path, capsys, long_left):
    short, long = gdstk.Cell("ring_short"), gdstk.Cell("ring_long")
    assert drop_bottom_contacts(short, draw_rows(short), 0.2, 0.3) == 1
    assert drop_bottom_contacts(long, draw_rows(long), 0.2, 0.6) == 2
    top = gdstk.Cell("top")
    left, right = (long, short) if long_left else (short, long)
    top.add(gdstk.Reference(left, (0, 0)), gdstk.Reference(right, (10, 0)))
    status, lines, _ = run(capsys, write(tmp_path, "two", top, short, long))
    assert status == 0
    origin = "0.000" if long_left else "10.000"
    assert lines[0].startswith(f"ring_long at ({origin}, 0.000): ")
    assert "stretch 0.870 um" in lines[0]
    assert lines[1].startswith("ring_short at ") and "stretch 0.530 um" in lines[1]


# ROWS OF NAMED CELLS

def nested(tmp_path):
    """A broken ring in a cell named like a comparator two levels down, and a bare row beside it."""
    matched, bare = gdstk.Cell("comp_a"), gdstk.Cell("logic")
    assert drop_bottom_contacts(matched, draw_rows(matched), 0.2, 0.6) == 2
    draw_row(Canvas(bare), first_stage("nfet", 4))
    block = gdstk.Cell("block")
    block.add(gdstk.Reference(matched, (0, 5)))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(block, (3, 0)), gdstk.Reference(bare, (30, 0)))
    return write(tmp_path, "nested", top, block, matched, bare)


def test_rows_outside_the_named_cells_are_counted_not_checked(tmp_path, capsys):
    status, lines, _ = run(capsys, "--cells", "comp_*", nested(tmp_path))
    assert status == 0
    assert lines[0].startswith("comp_a at (3.000, 5.000): ") and "stretch 0.870 um" in lines[0]
    assert lines[1].endswith("1 row outside cells named comp_* not checked (logic 1)")
    assert lines[-1].startswith("guard_ring: PASS, 1 row of 1 comparator")


def test_every_row_is_checked_without_a_pattern(tmp_path, capsys):
    status, lines, _ = run(capsys, nested(tmp_path))
    assert status == 1
    assert [line.split(": ")[-1] for line in faults(lines)] == ["not in a closed ring of tap"]
    assert faults(lines)[0].startswith("logic at (30.000, 0.000) nfet row")


def test_pattern_that_names_no_row_fails(tmp_path, capsys):
    path = nested(tmp_path)
    with pytest.raises(CheckError, match="no row of gate fingers lies in a cell named tiq_comp_"):
        guard_ring.check(path, "tiq_comp_*")
    status, lines, _ = run(capsys, "--cells", "tiq_comp_*", path)
    assert status == 2
    assert lines == ["guard_ring: FAIL, 1 of 1 file could not be checked"]


# FILES THAT CANNOT BE CHECKED

def no_fingers(folder):
    cell = gdstk.Cell("ring")
    draw_ring(Canvas(cell), (0, 0, 4, 2), "nfet", rail_side="bottom")
    return write(folder, "ring", cell)




@pytest.mark.parametrize("make, message", [
    (lambda folder: folder / "absent.gds", "no such file"),
    (garbled, "not a readable GDS"),
    (no_fingers, "no gate fingers"),
])
def test_unreadable_layouts_fail(tmp_path, capsys, make, message):
    path = make(tmp_path)
    with pytest.raises(CheckError, match=message):
        guard_ring.check(path)
    status, lines, errors = run(capsys, path)
    assert status == 2
    assert f"guard_ring: error: {path}: " in errors and message in errors
    assert lines == ["guard_ring: FAIL, 1 of 1 file could not be checked"]


# DRAWN COMPARATORS

def test_fifteen_comparators_pass(comparator_files):
    paths = comparator_files
    result = subprocess.run([sys.executable, "-m", "addunit.checks.guard_ring", *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(lines) == 16 and all(line.endswith(", ok") for line in lines[:15])
    assert all(": 4 rows, 4 in closed rings" in line for line in lines[:15])
    assert lines[-1].startswith("guard_ring: PASS, 60 rows of 15 comparators in 15 files")
