from collections import namedtuple

import klayout.db as kdb
import pytest

from addunit import design as design_module
from addunit import floorplan
from addunit import layers as lay
from addunit import logic
from addunit import netlist
from addunit.cells import thermo_latch
from addunit.primitives import VIA_PAD

from drawn import labels, read_layout, region

Device = namedtuple("Device", "kind drain gate source body l w")
SUPPLIES = {"vdd": 1, "vss": 0}


# NETLIST READING

def parse(lines):
    """Ports and devices of one subcircuit, devices keyed by instance name without the X."""
    (header,) = [line for line in lines if line.startswith(".subckt")]
    devices = {}
    for line in lines:
        if line.startswith("X"):
            name, drain, gate, source, body, model, length, width = line.split()
            kind = "nfet" if model == netlist.MODEL["nfet"] else "pfet"
            devices[name[1:]] = Device(kind, drain, gate, source, body, float(length[2:]), float(width[2:]))
    return header.split()[2:], devices


def join(*cells):
    """Devices of several subcircuits wired by port name, internal nets kept apart by cell."""
    joined = {}
    for name, lines in cells:
        ports, devices = parse(lines)

        def rename(node):
            return node if node in ports else f"{name}.{node}"

        for key, device in devices.items():
            joined[f"{name}.{key}"] = device._replace(drain=rename(device.drain), gate=rename(device.gate),
                                                      source=rename(device.source))
    return joined


def settle(devices, drive, state=None):
    """Switch-level node values: supplies and driven inputs are strong, a device conducts when
    its gate is known and on, and a node with no path to a strong node keeps its old value."""
    strong = dict(drive, **SUPPLIES)
    values = dict(state or {}, **strong)
    for _ in range(len(devices)):
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for device in devices.values():
            on = 1 if device.kind == "nfet" else 0
            if values.get(device.gate) == on:
                parent[root(device.drain)] = root(device.source)
        nodes = {node for device in devices.values() for node in (device.drain, device.gate, device.source)}
        groups = {}
        for node in nodes | set(strong):
            groups.setdefault(root(node), set()).add(node)
        settled = dict(values)
        for group in groups.values():
            levels = {strong[node] for node in group if node in strong}
            if len(levels) > 1:
                raise AssertionError(f"supply short through {sorted(group)}")
            if levels:
                settled.update(dict.fromkeys(group, levels.pop()))
        if settled == values:
            return values
        values = settled
    raise AssertionError("nodes did not settle")


def sizes(device):
    return device.w, device.l


def gate_sizes(size):
    return {"nfet": (size.wn, size.ln), "pfet": (size.wp, size.lp)}


# NETLIST

def latch(design):
    return parse(netlist.thermo_latch_lines(design))


def test_eight_devices_per_bit_and_sixteen_in_the_buffer(design):
    _, devices = latch(design)
    assert len(devices) == 8 * len(design.comparators) + 16 == 136
    assert all(device.body == netlist.RAIL[device.kind] for device in devices.values())


def test_ports_in_order(design):
    ports, _ = latch(design)
    count = len(design.comparators)
    assert ports == (["clk"] + [f"t{k}" for k in range(1, count + 1)]
                     + [f"l{k}" for k in range(1, count + 1)] + ["vdd", "vss"])


def test_each_bit_is_a_pass_gate_and_a_loop(design):
    _, devices = latch(design)
    for k in range(1, len(design.comparators) + 1):
        node, bar = f"l{k}", f"lb{k}"
        passing = {(d.kind, d.gate) for d in devices.values() if {d.drain, d.source} == {f"t{k}", node}}
        assert passing == {("nfet", "ckb"), ("pfet", "ck")}
        forward = {(d.kind, d.source) for d in devices.values() if d.gate == node}
        assert forward == {("nfet", "vss"), ("pfet", "vdd")}
        assert {d.drain for d in devices.values() if d.gate == node} == {bar}
        back = [d for d in devices.values() if d.gate == bar]
        assert {d.drain for d in back} == {node} and len(back) == 2
        # the clocked inverter's feet, ck on the nfet and ckb on the pfet
        feet = {(d.kind, d.gate, d.source) for d in devices.values()
                if d.drain in {b.source for b in back}}
        assert feet == {("nfet", "ck", "vss"), ("pfet", "ckb", "vdd")}


def test_clock_buffer_is_two_stages_of_four_gates(design):
    _, devices = latch(design)
    buffer = [d for d in devices.values() if d.drain in ("ckb", "ck")]
    stages = sorted((d.gate, d.drain, d.kind) for d in buffer)
    assert stages == sorted(4 * [("clk", "ckb", "nfet"), ("clk", "ckb", "pfet"),
                                 ("ckb", "ck", "nfet"), ("ckb", "ck", "pfet")])
    assert all(sizes(d) == gate_sizes(design_module.CLOCK_BUFFER)[d.kind] for d in buffer)


def test_loop_devices_take_the_loop_size(design):
    _, devices = latch(design)
    loop = [d for d in devices.values() if d.drain not in ("ckb", "ck")]
    assert len(loop) == 8 * len(design.comparators)
    assert all(sizes(d) == gate_sizes(design_module.LATCH_LOOP)[d.kind] for d in loop)


def test_transparent_while_clock_low_and_holds_while_high(design):
    _, devices = latch(design)
    count = len(design.comparators)
    pattern = {f"t{k}": k % 2 for k in range(1, count + 1)}
    flipped = {name: 1 - level for name, level in pattern.items()}
    open_values = settle(devices, dict(pattern, clk=0))
    for k in range(1, count + 1):
        assert (open_values[f"l{k}"], open_values[f"lb{k}"]) == (k % 2, 1 - k % 2), k
    closed = settle(devices, dict(pattern, clk=1), open_values)
    held = settle(devices, dict(flipped, clk=1), closed)
    assert all(held[f"l{k}"] == k % 2 for k in range(1, count + 1))


# LAYOUT

@pytest.fixture(scope="module")
def layout(design, tmp_path_factory):
    return read_layout(thermo_latch.write_all, design, tmp_path_factory.mktemp("thermo_latch"))


def edge_ports(design, layout, left, right):
    """Check that each pair of labels sits on met1 at a gain-stage input height, running to its
    own edge of the cell."""
    dbu = layout.dbu
    box = layout.top_cell().bbox()
    metal = region(layout, lay.MET1)
    found = labels(layout, lay.MET1)
    for k, slot in enumerate(floorplan.slots(design), start=1):
        for name, edge in ((f"{left}{k}", box.left), (f"{right}{k}", box.right)):
            x, y = found[name]
            assert round(y * dbu, 4) == slot.y_in, name
            assert abs(x - edge) * dbu == pytest.approx(VIA_PAD / 2), name
            (line,) = metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).each()
            assert edge in (line.bbox().left, line.bbox().right), name


def wells_clear_the_edges(layout):
    box = layout.top_cell().bbox()
    wells = region(layout, lay.NWELL).bbox()
    assert box.width() > 0 and box.left == 0
    margin = round(logic.WELL_EDGE / layout.dbu)
    assert wells.left - box.left >= margin
    assert box.right - wells.right >= margin


def test_ports_labelled_on_metal(design, layout):
    count = len(design.comparators)
    assert set(labels(layout, lay.MET2)) == {"vdd", "vss"}
    assert set(labels(layout, lay.MET1)) == ({"clk"} | {f"t{k}" for k in range(1, count + 1)}
                                             | {f"l{k}" for k in range(1, count + 1)})


def test_bits_at_the_gain_stage_heights_on_the_edges(design, layout):
    edge_ports(design, layout, "t", "l")


def test_clock_enters_below_bit_one(design, layout):
    x, y = labels(layout, lay.MET1)["clk"]
    assert x == layout.top_cell().bbox().left + round(VIA_PAD / 2 / layout.dbu)
    assert y * layout.dbu < floorplan.slots(design)[0].vss


def test_wells_keep_half_the_well_spacing_from_both_edges(layout):
    wells_clear_the_edges(layout)


def test_one_gate_for_each_device(design, layout):
    gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
    _, devices = latch(design)
    assert gates.count() == len(devices)
    assert (gates & region(layout, lay.NWELL)).count() == len(devices) // 2
