import dataclasses
import itertools
from collections import Counter

import klayout.db as kdb
import pytest

from addunit import design as design_module
from addunit import floorplan
from addunit import layers as lay
from addunit import netlist
from addunit.cells import gray_rom
from addunit.primitives import VIA_PAD

from drawn import labels, read_layout, region
from test_thermo_latch import gate_sizes, parse, settle, sizes, wells_clear_the_edges

BITS = 4
CODES = "0000 0001 0011 0010 0110 0111 0101 0100 1100 1101 1111 1110 1010 1011 1001 1000".split()


def rom(design):
    return parse(netlist.gray_rom_lines(design))


def ones(k):
    """Bits set in word k of the table, bit 0 last."""
    return [j for j in range(BITS) if CODES[k][BITS - 1 - j] == "1"]


def joined(devices, a, b):
    """Kind and gate of each device between nodes a and b."""
    return {(d.kind, d.gate) for d in devices.values() if {d.drain, d.source} == {a, b}}


def inverter(devices, gate, drain):
    return {(d.kind, d.source) for d in devices.values() if d.gate == gate and d.drain == drain}


def feet(devices, node):
    """Kind and gate of the clocked devices under the inverter that drives node back."""
    inner = {d.source for d in devices.values() if d.drain == node and d.source.startswith(("x", "y"))}
    return {(d.kind, d.gate) for d in devices.values() if d.drain in inner}


# NETLIST

def test_device_count_and_ports(design):
    ports, devices = rom(design)
    count = len(design.comparators)
    assert len(devices) == 156
    assert ports == (["clk"] + [f"w{k}" for k in range(1, count + 1)]
                     + [f"d{j}" for j in range(BITS)] + ["vdd", "vss"])


def test_every_device_is_one_kit_device(design):
    lines = [line for line in netlist.gray_rom_lines(design) if line.startswith("X")]
    assert len(lines) == 156
    for line in lines:
        fields = line.split()
        assert fields[5] in netlist.MODEL.values(), line
        assert not any(field.lower().startswith(("m=", "nf=")) for field in fields), line
    _, devices = rom(design)
    assert all(device.body == netlist.RAIL[device.kind] for device in devices.values())


def test_pull_downs_at_the_ones_of_each_word(design):
    _, devices = rom(design)
    count = len(design.comparators)
    words = {f"w{k}" for k in range(1, count + 1)}
    pulls = [d for d in devices.values() if d.gate in words]
    assert len(pulls) == 32
    placed = []
    for d in pulls:
        j = int(d.drain.removeprefix("bl"))
        assert (d.kind, d.drain, d.source, d.body) == ("nfet", f"bl{j}", f"f{j}", "vss")
        assert sizes(d) == gate_sizes(design_module.PULL_DOWN)["nfet"]
        placed.append((int(d.gate[1:]), j))
    assert sorted(placed) == [(k, j) for k in range(1, count + 1) for j in ones(k)]


def test_precharge_keeper_foot_and_sense_of_each_bit_line(design):
    _, devices = rom(design)
    for j in range(BITS):
        line, sensed = f"bl{j}", f"ob{j}"
        others = [d for d in devices.values() if line in (d.drain, d.source) and not d.gate.startswith("w")]
        assert sorted((d.kind, d.gate, d.source) for d in others) == [("pfet", sensed, "vdd"), ("pfet", "pre", "vdd")]
        (precharge,) = [d for d in others if d.gate == "pre"]
        (keeper,) = [d for d in devices.values() if d.gate == sensed]
        assert sizes(precharge) == gate_sizes(design_module.PRECHARGE)["pfet"]
        assert keeper.drain == line
        assert sizes(keeper) == gate_sizes(design_module.KEEPER)["pfet"]
        assert keeper.l == design_module.KEEPER.lp > design_module.MIN_LENGTH

        (foot,) = [d for d in devices.values() if d.gate == "foot" and d.drain == f"f{j}"]
        assert (foot.kind, foot.source) == ("nfet", "vss")
        assert sizes(foot) == gate_sizes(design_module.FOOT)["nfet"]

        sense = [d for d in devices.values() if d.gate == line]
        assert {(d.kind, d.drain, d.source) for d in sense} == {("nfet", sensed, "vss"), ("pfet", sensed, "vdd")}
        assert all(sizes(d) == gate_sizes(design_module.SENSE)[d.kind] for d in sense)
    assert len([d for d in devices.values() if d.gate in ("pre", "foot")]) == 2 * BITS


def test_flip_flop_of_each_bit(design):
    _, devices = rom(design)
    for j in range(BITS):
        master, slave, output = f"m{j}", f"s{j}", f"d{j}"

        # master open while clk is high, slave while it is low
        assert joined(devices, f"ob{j}", master) == {("nfet", "ck"), ("pfet", "ckb")}
        assert inverter(devices, master, f"mb{j}") == {("nfet", "vss"), ("pfet", "vdd")}
        assert feet(devices, master) == {("nfet", "ckb"), ("pfet", "ck")}
        assert joined(devices, f"mb{j}", slave) == {("nfet", "ckb"), ("pfet", "ck")}
        assert feet(devices, slave) == {("nfet", "ck"), ("pfet", "ckb")}

        drivers = [d for d in devices.values() if d.drain == output]
        assert {(d.kind, d.gate, d.source) for d in drivers} == {("nfet", slave, "vss"), ("pfet", slave, "vdd")}
        assert all(sizes(d) == gate_sizes(design_module.WORD_DRIVER)[d.kind] for d in drivers)


def test_outputs_take_the_sensed_bits_at_the_falling_edge(design):
    # The sense inverters are left out so the test drives ob0 to ob3 itself.
    _, devices = rom(design)
    flops = {name: d for name, d in devices.items() if not d.drain.startswith("ob")}
    first = {f"ob{j}": j % 2 for j in range(BITS)}
    second = {name: 1 - level for name, level in first.items()}

    def outputs(values):
        return {f"ob{j}": values[f"d{j}"] for j in range(BITS)}

    sampling = settle(flops, dict(first, clk=1))
    captured = settle(flops, dict(first, clk=0), sampling)
    assert outputs(captured) == first
    changed = settle(flops, dict(second, clk=0), captured)
    assert outputs(changed) == first


@pytest.mark.parametrize("clock, tap", list(itertools.product((0, 1), repeat=2)))
def test_precharge_and_foot_control(design, clock, tap):
    # The delay line is left out so both taps can be driven apart from clk.
    _, devices = rom(design)
    early, late = (f"e{stage}" for stage in design_module.DELAY_STAGES)
    taps = {f"e{stage}" for stage in range(1, max(design_module.DELAY_STAGES) + 1)}
    assert {early, late} <= taps
    control = {name: d for name, d in devices.items() if d.drain not in taps}
    values = settle(control, {"clk": clock, early: tap, late: tap})
    assert values["pre"] == clock | tap
    assert values["foot"] == clock & tap


@pytest.mark.parametrize("k", range(16))
def test_word_discharges_the_bit_lines_of_its_ones(design, k):
    # Keepers are left out, because a switch-level model has no device strengths.
    _, devices = rom(design)
    count = len(design.comparators)
    reading = {name: d for name, d in devices.items() if not name.startswith("pk")}
    idle = {f"w{n}": 0 for n in range(1, count + 1)}
    precharged = settle(reading, dict(idle, clk=0))
    assert all(precharged[f"bl{j}"] == 1 for j in range(BITS))
    evaluated = settle(reading, dict(idle, **{f"w{k}": 1} if k else {}, clk=1), precharged)
    bits = [int(j in ones(k)) for j in range(BITS)]
    assert [evaluated[f"ob{j}"] for j in range(BITS)] == bits
    assert [evaluated[f"m{j}"] for j in range(BITS)] == bits


def test_gray_words():
    assert [format(design_module.gray(count), "04b") for count in range(16)] == CODES
    for count in range(15):
        assert bin(design_module.gray(count) ^ design_module.gray(count + 1)).count("1") == 1


# LAYOUT

@pytest.fixture(scope="module")
def layout(design, tmp_path_factory):
    return read_layout(gray_rom.write_all, design, tmp_path_factory.mktemp("gray_rom"))


def port(layout, name, side):
    """Height of a met1 label half a via pad in from its edge, on a line that reaches the edge."""
    box = layout.top_cell().bbox()
    edge = box.left if side == "left" else box.right
    x, y = labels(layout, lay.MET1)[name]
    assert abs(x - edge) * layout.dbu == pytest.approx(VIA_PAD / 2), name
    (line,) = region(layout, lay.MET1).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).each()
    assert edge in (line.bbox().left, line.bbox().right), name
    return round(y * layout.dbu, 4)


def test_ports_labelled_on_metal(design, layout):
    count = len(design.comparators)
    assert set(labels(layout, lay.MET1)) == ({"clk"} | {f"w{k}" for k in range(1, count + 1)}
                                             | {f"d{j}" for j in range(BITS)})
    assert set(labels(layout, lay.MET2)) == {f"bl{j}" for j in range(BITS)} | {"ck", "vdd", "vss"}


def test_clock_and_words_enter_on_the_left(design, layout):
    slots = floorplan.slots(design)
    for k, slot in enumerate(slots, start=1):
        assert port(layout, f"w{k}", "left") == slot.y_in, k
    pitch = slots[1].vss - slots[0].vss
    clock = port(layout, "clk", "left")
    assert clock == pytest.approx(slots[0].y_in - gray_rom.CONTROL_ROWS * pitch)
    assert clock == min(y for _, y in labels(layout, lay.MET1).values()) * layout.dbu


def test_outputs_leave_on_the_right_under_word_one(design, layout):
    first = floorplan.slots(design)[0]
    heights = [port(layout, f"d{j}", "right") for j in range(BITS)]
    assert heights == sorted(heights, reverse=True)
    assert heights[0] < first.vss
    assert heights[-1] > port(layout, "clk", "left")


def test_wells_keep_half_the_well_spacing_from_both_edges(layout):
    wells_clear_the_edges(layout)


def test_one_gate_for_each_device(design, layout):
    gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
    well = region(layout, lay.NWELL)
    _, devices = rom(design)
    assert gates.count() == len(devices)

    def shape(polygon):
        box = polygon.bbox()
        return box.height(), box.width()

    drawn = Counter(("pfet",) + shape(p) for p in gates.inside(well).each())
    drawn += Counter(("nfet",) + shape(p) for p in gates.outside(well).each())
    listed = Counter((d.kind, round(d.w / layout.dbu), round(d.l / layout.dbu)) for d in devices.values())
    assert drawn == listed


@pytest.mark.parametrize("bits", (3, 5))
def test_only_four_bits_are_drawn(design, bits):
    with pytest.raises(design_module.DesignError, match="4 bits"):
        gray_rom.draw_gray_rom(dataclasses.replace(design, bits=bits))
