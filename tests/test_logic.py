import gdstk
import pytest

from addunit import design as design_module
from addunit import layers as lay
from addunit import logic
from addunit.logic import Island, Row
from addunit.primitives import Canvas

SIZE = design_module.COMPLEMENT
START = 1.0
WIDTH = 6.0
TOP = 5.0


def inverter(gate, drain, size=SIZE):
    return Island(["vss", drain], ["vdd", drain], [gate], size)


def draw(row):
    cell = gdstk.Cell("row")
    logic.draw_row(Canvas(cell), row, START, WIDTH, TOP)
    return cell


def chain(**tracks):
    """Two inverters a to b to c, with the given track heights."""
    heights = {"a": 2.5, "b": 3.05, "c": 1.95}
    heights.update(tracks)
    return Row([inverter("a", "b"), inverter("b", "c")], heights, ports={"a": "left", "c": "right"})


# PLACEMENT

def test_place_puts_terminals_and_gates_on_the_pitch():
    (placed,) = logic.place([inverter("a", "b")], START, TOP)
    # terminal end 0.085 + 0.06, and half a gate pitch of 0.37 for a minimum length
    assert placed.terminals == [1.145, 1.885]
    assert placed.gates == [1.515]
    assert placed.span == (1.0, 2.03)
    assert placed.n_diff == (0.47, 0.89)
    assert placed.p_diff == (4.11, 4.53)


def test_long_gate_widens_the_pitch():
    long_pfet = design_module.Gate(1.68, 0.42, lp=0.5)
    (placed,) = logic.place([inverter("a", "b", long_pfet)], START, TOP)
    # 0.5 / 2 + licon.11 + half a licon beats the 0.37 floor
    assert placed.gates == [1.535]
    assert placed.terminals == [1.145, 1.925]
    assert placed.n_diff == (0.47, 2.15)


def test_islands_keep_the_island_gap():
    first, second = logic.place([inverter("a", "b"), inverter("b", "c")], START, TOP)
    assert second.span[0] - first.span[1] == pytest.approx(logic.ISLAND_GAP)
    assert second.terminals == [2.515, 3.255]


def test_wrong_terminal_count_fails():
    island = Island(["vss", "b"], ["vdd", "b"], ["a", "a"], SIZE)
    with pytest.raises(ValueError, match="2 gates need 3 terminals"):
        logic.place([island], START, TOP)


# DRAWING

def test_clean_row_draws_its_tracks_to_the_edges():
    cell = draw(chain())
    tracks = [polygon.bounding_box() for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == lay.MET1]
    lefts = {round(box[0][1] + logic.TRACK_HEIGHT / 2, 4) for box in tracks if box[0][0] == 0}
    rights = {round(box[0][1] + logic.TRACK_HEIGHT / 2, 4) for box in tracks if box[1][0] == WIDTH}
    assert 2.5 in lefts and 1.95 in rights
    assert any((polygon.layer, polygon.datatype) == lay.NWELL for polygon in cell.polygons)


def test_gate_contact_near_the_diffusion_fails():
    with pytest.raises(ValueError, match="too close to the diffusion"):
        draw(chain(a=1.0))


def test_tracks_of_different_nets_at_one_height_fail():
    with pytest.raises(ValueError, match="tracks a and b overlap"):
        draw(chain(b=2.5))


@pytest.mark.parametrize("n_track, p_track", [(2.5, 2.8), (3.05, 2.5)], ids=["close", "swapped"])
def test_cut_gate_needs_room_and_order(n_track, p_track):
    island = Island(["vss", "b"], ["vdd", "b"], [("lo", "hi")], SIZE)
    row = Row([island], {"lo": n_track, "hi": p_track, "b": 1.95})
    with pytest.raises(ValueError, match="too close to cut the gate"):
        draw(row)


def test_terminal_tracks_need_li_space():
    island = Island(["vss", "x"], ["vdd", "y"], ["a"], SIZE)
    draw(Row([island], {"a": 2.5, "x": 1.95, "y": 3.05}))
    with pytest.raises(ValueError, match="um of li between them"):
        draw(Row([island], {"a": 2.5, "x": 1.95, "y": 2.2}))


def test_missing_gate_track_fails():
    with pytest.raises(ValueError, match="no height for track a"):
        draw(Row([inverter("a", "b")], {"b": 3.05}))


def test_missing_terminal_track_fails():
    with pytest.raises(ValueError, match="no height for track b"):
        draw(Row([inverter("a", "b")], {"a": 2.5}))


def test_port_without_connection_fails():
    row = chain()
    row.tracks["d"] = 3.6
    row.ports["d"] = "right"
    with pytest.raises(ValueError, match="port d has no connection"):
        draw(row)


def test_supply_on_the_wrong_side_fails():
    island = Island(["vss", "b"], ["vss", "b"], ["a"], SIZE)
    with pytest.raises(ValueError, match="vss terminal on the p side"):
        draw(Row([island], {"a": 2.5, "b": 3.05}))


def test_tracks_apart_along_the_row_at_near_heights_pass():
    # b spans 1.355 to 1.675 at 2.7 um, a spans 2.725 to 3.045 at 2.5 um
    row = Row([inverter("b", "x"), inverter("a", "c")], {"b": 2.7, "x": 3.3, "a": 2.5, "c": 1.95})
    draw(row)
