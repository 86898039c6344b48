import ast
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from addunit import design as design_module
from addunit import floorplan
from addunit.cells import tiq_bank
from addunit.primitives import row_ring_top

CELLS = Path(__file__).parents[1] / "addunit" / "cells"


# SLOTS

def test_slots_are_the_drawn_bank_rows(design):
    bank = tiq_bank.draw_bank(design)
    slots = floorplan.slots(design)
    outputs = {label.text: label.origin[1] for label in bank.labels}
    by_height = sorted(bank.references, key=lambda reference: reference.origin[1])
    for k, (slot, reference) in enumerate(zip(slots, by_height), start=1):
        places = tiq_bank.pins(reference.cell)
        y0 = reference.origin[1]
        assert outputs[f"c{k}"] == pytest.approx(slot.y_in, abs=1e-6)
        assert y0 + places["vin"][1] == pytest.approx(slot.y_in, abs=1e-6)
        assert y0 + places["vss"][1] == pytest.approx(slot.vss, abs=1e-6)
        assert y0 + places["vdd"][1] == pytest.approx(slot.vdd, abs=1e-6)


def test_slots_rise_at_one_pitch(design):
    slots = floorplan.slots(design)
    pitch = floorplan.pitch(design)
    assert len(slots) == 2 ** design.bits - 1
    for field in ("y_in", "vss", "vdd"):
        steps = {round(getattr(b, field) - getattr(a, field), 4) for a, b in zip(slots, slots[1:])}
        assert steps == {pitch}
    assert all(slot.vss < slot.y_in < slot.vdd for slot in slots)


@pytest.mark.parametrize("count", [14, 16])
def test_comparator_count_must_fill_the_slots(design, count):
    pairs = (list(design.comparators) * 2)[:count]
    with pytest.raises(design_module.DesignError,
                       match=f"{count} comparators for the 15 row slots of a 4-bit converter"):
        floorplan.slots(design.with_comparators(pairs))


def test_no_sizing_table_fails(design):
    with pytest.raises(design_module.DesignError, match="no sizing table; run make sizing"):
        floorplan.slots(design.with_comparators(()))


def test_slots_below_continue_the_pitch(design):
    slots = floorplan.slots(design)
    pitch = floorplan.pitch(design)
    below = floorplan.slots_below(slots, 2)
    assert [slot.vss for slot in below] == pytest.approx([slots[0].vss - 2 * pitch, slots[0].vss - pitch])
    assert [slot.y_in for slot in below] == pytest.approx([slots[0].y_in - 2 * pitch, slots[0].y_in - pitch])
    assert [slot.vdd for slot in below] == pytest.approx([slots[0].vdd - 2 * pitch, slots[0].vdd - pitch])


# RING HEIGHTS

@pytest.mark.parametrize("wider", ["unit", "second stage"])
def test_ring_top_takes_the_taller_row(design, wider):
    narrow, wide = design_module.Unit(1.0, 0.35), design_module.Unit(2.0, 0.35)
    first, second = (wide, narrow) if wider == "unit" else (narrow, wide)
    units = {kind: first for kind in ("nfet", "pfet")}
    stage = {kind: second for kind in ("nfet", "pfet")}
    drawn = replace(design, units=units, second_stage_size="minimum", second_stage=stage)
    assert floorplan.ring_top(drawn, "nfet") == row_ring_top(2.0)
    assert row_ring_top(2.0) > row_ring_top(1.0)


def test_unit_second_stage_shares_the_unit_row(design):
    unit = design_module.Unit(2.0, 0.35)
    drawn = replace(design, units={"nfet": unit, "pfet": unit}, second_stage_size="unit",
                    second_stage={"nfet": design_module.Unit(4.0, 0.35), "pfet": unit})
    assert floorplan.ring_top(drawn, "nfet") == row_ring_top(2.0)


def test_bank_refuses_comparators_off_the_floorplan(design, monkeypatch):
    rows = floorplan.stack(design)
    moved = replace(rows, rise=rows.rise + 0.005)
    monkeypatch.setattr(tiq_bank, "floorplan", SimpleNamespace(stack=lambda _: moved, pitch=floorplan.pitch))
    with pytest.raises(ValueError, match="not at the floorplan's"):
        tiq_bank.draw_bank(design)


# IMPORTS

@pytest.mark.parametrize("name", ["gain_stage", "thermo_latch", "onehot_gen", "gray_rom"])
def test_blocks_take_their_rows_from_the_floorplan_alone(name):
    tree = ast.parse((CELLS / f"{name}.py").read_text())
    siblings = [node.module for node in ast.walk(tree)
                if isinstance(node, ast.ImportFrom) and node.level == 1]
    assert siblings == []
    assert any(isinstance(node, ast.ImportFrom) and node.level == 2 and
               any(alias.name == "floorplan" for alias in node.names) for node in ast.walk(tree))
