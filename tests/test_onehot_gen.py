import pytest

from addunit import design as design_module
from addunit import layers as lay
from addunit import netlist
from addunit.cells import onehot_gen, thermo_latch

from drawn import labels, read_layout, region
from test_thermo_latch import edge_ports, gate_sizes, join, parse, settle, sizes, wells_clear_the_edges

NAND = ("na", "nb", "pa", "pb")


def words(design):
    return parse(netlist.onehot_gen_lines(design))


def chain(design):
    """Both cells, thermo_latch driving onehot_gen through l1 to l15."""
    return join(("latch", netlist.thermo_latch_lines(design)), ("onehot", netlist.onehot_gen_lines(design)))


def thermometer(count, n):
    return {f"t{k}": int(k <= n) for k in range(1, count + 1)}


# NETLIST

def test_ten_devices_per_word(design):
    _, devices = words(design)
    assert len(devices) == 10 * len(design.comparators) == 150
    assert all(device.body == netlist.RAIL[device.kind] for device in devices.values())


def test_ports_in_order(design):
    ports, _ = words(design)
    count = len(design.comparators)
    assert ports == ([f"l{k}" for k in range(1, count + 1)]
                     + [f"w{k}" for k in range(1, count + 1)] + ["vdd", "vss"])


def test_reader_complement_and_driver_of_each_word(design):
    _, devices = words(design)
    for k in range(1, len(design.comparators) + 1):
        stages = ((f"s{k}", f"l{k}", f"s{k}", design_module.LATCH_READER),
                  (f"r{k}", f"s{k}", f"r{k}", design_module.COMPLEMENT),
                  (f"o{k}", f"wb{k}", f"w{k}", design_module.WORD_DRIVER))
        for name, gate, drain, size in stages:
            for kind in ("nfet", "pfet"):
                device = devices[f"{kind[0]}{name}"]
                assert (device.gate, device.drain, device.source) == (gate, drain, netlist.RAIL[kind])
                assert sizes(device) == gate_sizes(size)[kind], f"{kind[0]}{name}"


def test_latch_node_has_one_reader_the_skewed_inverter(design):
    devices = chain(design)
    reader = gate_sizes(design_module.LATCH_READER)
    assert reader != gate_sizes(design_module.LATCH_LOOP)
    for k in range(1, len(design.comparators) + 1):
        own = {f"latch.{prefix}{k}" for prefix in ("ni", "pi")}
        outside = {name: d for name, d in devices.items() if d.gate == f"l{k}" and name not in own}
        assert set(outside) == {f"onehot.ns{k}", f"onehot.ps{k}"}
        assert {(d.kind, d.drain, d.source) for d in outside.values()} == {
            ("nfet", f"onehot.s{k}", "vss"), ("pfet", f"onehot.s{k}", "vdd")}
        assert all(sizes(d) == reader[d.kind] for d in outside.values())


def test_nand_reads_its_own_complement_and_the_next_latch(design):
    _, devices = words(design)
    count = len(design.comparators)
    latch_nodes = {f"l{k}" for k in range(1, count + 1)}
    for k in range(1, count + 1):
        nand = [devices[f"{prefix}{k}"] for prefix in NAND]
        above = f"s{k + 1}" if k < count else "vdd"
        assert {d.gate for d in nand} == {f"r{k}", above}
        assert not {d.gate for d in nand} & latch_nodes
        assert all(sizes(d) == gate_sizes(design_module.WORD_NAND)[d.kind] for d in nand)
    inputs = {d.gate for name, d in devices.items() if name.startswith(NAND)}
    allowed = {f"r{k}" for k in range(1, count + 1)} | {f"s{k}" for k in range(2, count + 1)} | {"vdd"}
    assert inputs <= allowed and not inputs & latch_nodes


@pytest.mark.parametrize("n", range(16))
def test_exactly_word_n_for_count_n(design, n):
    devices = chain(design)
    count = len(design.comparators)
    values = settle(devices, dict(thermometer(count, n), clk=0))
    high = [k for k in range(1, count + 1) if values[f"w{k}"] == 1]
    assert high == ([n] if n else [])
    assert all(values[f"w{k}"] == 0 for k in range(1, count + 1) if k != n)


def test_word_lines_hold_while_clock_high(design):
    devices = chain(design)
    count = len(design.comparators)
    captured = settle(devices, dict(thermometer(count, 5), clk=0))
    closed = settle(devices, dict(thermometer(count, 5), clk=1), captured)
    moved = settle(devices, dict(thermometer(count, 11), clk=1), closed)
    assert [k for k in range(1, count + 1) if moved[f"w{k}"] == 1] == [5]


# LAYOUT

@pytest.fixture(scope="module")
def layout(design, tmp_path_factory):
    return read_layout(onehot_gen.write_all, design, tmp_path_factory.mktemp("onehot_gen"))


def test_ports_labelled_on_metal(design, layout):
    count = len(design.comparators)
    assert set(labels(layout, lay.MET2)) == {"vdd", "vss"}
    assert set(labels(layout, lay.MET1)) == ({f"l{k}" for k in range(1, count + 1)}
                                             | {f"w{k}" for k in range(1, count + 1)})


def test_words_at_the_gain_stage_heights_on_the_edges(design, layout):
    edge_ports(design, layout, "l", "w")


def test_inputs_meet_the_latch_outputs(design, layout, tmp_path):
    latch = read_layout(thermo_latch.write_all, design, tmp_path)
    ours, theirs = labels(layout, lay.MET1), labels(latch, lay.MET1)
    for name in [f"l{k}" for k in range(1, len(design.comparators) + 1)]:
        assert ours[name][1] == theirs[name][1], name


def test_wells_keep_half_the_well_spacing_from_both_edges(layout):
    wells_clear_the_edges(layout)


def test_one_gate_for_each_device(design, layout):
    gates = (region(layout, lay.POLY) & region(layout, lay.DIFF)).merged()
    _, devices = words(design)
    assert gates.count() == len(devices)
    assert (gates & region(layout, lay.NWELL)).count() == len(devices) // 2
