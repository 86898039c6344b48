import numpy
import pytest

from addunit.checks import ramp, ramp_plan
from addunit.checks.gray_code import TABLE_2
from addunit.checks.ramp_plan import EDGE, PERIOD, Level
from addunit.spice import SimulationError
from records import VDD, converter_record

LSB = 0.01
STEP = LSB / 32
SLOPE = STEP / PERIOD
ERROR = 1 / 32


def levels(steps=None, start=0.65):
    """T1 to T15 from steps in LSB."""
    steps = steps or [1.0] * 14
    result = [start]
    for step in steps:
        result.append(result[-1] + step * LSB)
    return result


def count(vin, thresholds):
    return sum(vin >= level for level in thresholds)


def prepass(thresholds, lag=0.0):
    return [Level(k, level + lag * SLOPE, level - lag * SLOPE, SLOPE, SLOPE)
            for k, level in enumerate(thresholds, start=1)]


def planned(thresholds, lag=0.0, error=ERROR, found=None):
    plan = ramp_plan.windows(found or prepass(thresholds, lag), error)
    return plan, ramp_plan.schedule(plan)


def bench(folder, thresholds, lag=0.0, up=None, down=None, codes=None, levels_at=None,
          error=ERROR, found=None):
    """Run files of an ideal converter whose windows are planned on thresholds with this lag, or
    on the pre-pass levels found. Its transitions lie at up and down, by default the thresholds
    moved by the lag. codes maps a sample to a count in place of its own; levels_at maps
    (sample, bit) to the level of d there at the capture edge."""
    plan, timing = planned(thresholds, lag, error, found)
    up = up or [level + lag * SLOPE for level in thresholds]
    down = down or [level - lag * SLOPE for level in thresholds]
    codes = codes or {}
    times, values = timing.points[0::2], timing.points[1::2]

    edges, counts = [], []
    for (delay, pulses), window in zip(timing.trains, plan.windows):
        for pulse in range(pulses):
            edge = delay + EDGE / 2 + pulse * PERIOD
            vin = float(numpy.interp(edge, times, values))
            edges.append(edge)
            counts.append(count(vin, up if window.direction > 0 else down))
    counts = [codes.get(n, value) for n, value in enumerate(counts)]

    words = [int(TABLE_2[value], 2) for value in counts]
    converter_record(folder / ramp.RECORD_FILE, times, values, edges, words, timing.stop,
                     levels_at)
    ramp_plan.write_plan(folder, plan, timing)
    return plan


def figures(folder):
    return dict(line.split(" = ") for line in ramp.figures(folder, None))


def window_of(plan, k, direction):
    return [window for window in plan.windows
            if window.direction == direction and window.first <= k <= window.last][0]


def sample_index(plan, k, direction, offset):
    """Index over all samples of the sample offset into the window of transition k."""
    index = 0
    for window in plan.windows:
        if window is window_of(plan, k, direction):
            return index + offset
        index += window.samples
    raise AssertionError


# DEFINITIONS

def test_even_levels_read_back(tmp_path):
    thresholds = levels()
    bench(tmp_path, thresholds)
    result = figures(tmp_path)
    for k, level in enumerate(thresholds, start=1):
        assert float(result[f"t{k:02d}"]) == pytest.approx(level, abs=STEP)
    assert float(result["lsb_mv"]) == pytest.approx(LSB * 1e3, abs=0.01)
    assert float(result["dnl_max_lsb"]) < 0.07
    assert float(result["inl_max_lsb"]) < 0.07
    assert result["missing_codes"] == "0"
    assert result["nonmonotonic_steps"] == "0"


def test_lag_cancels_in_the_mean_and_shows_as_hysteresis(tmp_path):
    thresholds = levels()
    lag = 0.1 * LSB / SLOPE
    bench(tmp_path, thresholds, lag=lag)
    result = figures(tmp_path)
    assert float(result["t07"]) == pytest.approx(thresholds[6], abs=STEP)
    assert float(result["hysteresis_lsb"]) == pytest.approx(0.2, abs=2 / 32)


def test_transitions_on_the_predicted_grid_lie_two_steps_inside(tmp_path):
    bench(tmp_path, levels(), lag=40e-9)
    result = figures(tmp_path)
    for name in ("rise_margin_below_lsb", "rise_margin_above_lsb", "fall_margin_below_lsb",
                 "fall_margin_above_lsb", "window_margin_lsb"):
        assert float(result[name]) >= 2 / 32 - 1e-6


def test_hand_calculation(tmp_path):
    # steps 1.2, 0.8, then 1.0: LSB 10 mV, DNL(1) = +0.2, DNL(2) = -0.2, INL(2) = +0.2
    bench(tmp_path, levels([1.2, 0.8] + [1.0] * 12))
    result = figures(tmp_path)
    assert float(result["dnl_max_lsb"]) == pytest.approx(0.2, abs=2 / 32)
    assert float(result["inl_max_lsb"]) == pytest.approx(0.2, abs=2 / 32)


@pytest.mark.parametrize("steps, dnl, inl", [
    ([1.3, 0.6, 1.1] + [1.0] * 11, 0.4, 0.3),
    ([1.1, 0.6, 1.3] + [1.0] * 11, 0.4, 0.3),
    ([1.2, 0.5, 1.1, 1.2] + [1.0] * 10, 0.5, 0.3),
    ([1.2, 1.1, 0.5, 1.2] + [1.0] * 10, 0.5, 0.3),
])
def test_largest_dnl_and_inl_in_either_order(tmp_path, steps, dnl, inl):
    bench(tmp_path, levels(steps))
    result = figures(tmp_path)
    assert float(result["dnl_max_lsb"]) == pytest.approx(dnl, abs=2 / 32)
    assert float(result["inl_max_lsb"]) == pytest.approx(inl, abs=2 / 32)


@pytest.mark.parametrize("shifts", [(0.05, 0.15), (0.15, 0.05)])
def test_largest_hysteresis_in_either_order(tmp_path, shifts):
    # transitions 4 and 9 lag by more than the others, and the pre-pass shows it
    thresholds = levels()
    moved = {3: shifts[0] * LSB, 8: shifts[1] * LSB}
    up = [level + moved.get(k, 0) for k, level in enumerate(thresholds)]
    down = [level - moved.get(k, 0) for k, level in enumerate(thresholds)]
    found = [Level(k + 1, rise, fall, SLOPE, SLOPE)
             for k, (rise, fall) in enumerate(zip(up, down))]
    plan = bench(tmp_path, thresholds, up=up, down=down, found=found)
    assert plan.lag == pytest.approx(0.15 * LSB / SLOPE)
    result = figures(tmp_path)
    assert float(result["hysteresis_lsb"]) == pytest.approx(0.3, abs=2 / 32)
    assert float(result["t04"]) == pytest.approx(thresholds[3], abs=STEP)
    assert float(result["t09"]) == pytest.approx(thresholds[8], abs=STEP)


# MISSING CODES AND MONOTONICITY

def test_code_that_never_appears_is_missing(tmp_path):
    # T8 equal to T7, so count 7 is never held at a sample
    thresholds = levels()
    thresholds[7] = thresholds[6]
    bench(tmp_path, thresholds)
    result = figures(tmp_path)
    assert result["missing_codes"] == "1"
    assert result["nonmonotonic_steps"] == "0"      # the step from 6 to 8 is up


def test_thermometer_bubble_gives_a_missing_count(tmp_path):
    # comparator 7 switches between T4 and T5, so its window holds no change of count: the ROM
    # holds 4 until T5, gives 5 there and jumps to 7 at the level of comparator 6
    drawn = levels()
    drawn[6] = drawn[3] + 0.6 * LSB
    held = sorted(drawn)
    output = held[:4] + [held[5], held[6], held[6]] + held[7:]
    bench(tmp_path, drawn, up=output, down=output)
    result = figures(tmp_path)
    assert result["missing_codes"] == "1"
    assert result["nonmonotonic_steps"] == "0"
    assert float(result["t06"]) == pytest.approx(float(result["t07"]))
    assert float(result["dnl_max_lsb"]) == pytest.approx(1.0, abs=2 / 32)


def test_one_sample_drop_is_nonmonotonic(tmp_path):
    plan, _ = planned(levels())
    # a count of 5 reads 3 for one sample, the last of transition 5's rising window
    drop = sample_index(plan, 5, 1, window_of(plan, 5, 1).samples - 1)
    bench(tmp_path, levels(), codes={drop: 3})
    assert figures(tmp_path)["nonmonotonic_steps"] == "1"


def test_falling_ramp_is_not_judged_for_monotonicity(tmp_path):
    plan, _ = planned(levels())
    # a count of 4 reads 5 on the way down, the last sample of transition 5's falling window
    rise = sample_index(plan, 5, -1, window_of(plan, 5, -1).samples - 1)
    bench(tmp_path, levels(), codes={rise: 5})
    assert figures(tmp_path)["nonmonotonic_steps"] == "0"


def test_drop_across_a_move_between_windows_counts(tmp_path):
    plan, _ = planned(levels())
    first = sample_index(plan, 9, 1, 0)
    bench(tmp_path, levels(), codes={first: 7})     # reads 7 where 8 is held
    assert figures(tmp_path)["nonmonotonic_steps"] == "1"


# WINDOWS

@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("side, shift, fails", [
    ("start", -0.5, True), ("start", 0.5, False), ("end", -0.5, False), ("end", 0.5, True)])
def test_transition_at_each_end_of_a_window(tmp_path, direction, side, shift, fails):
    # transition 6 half a step before or after the first sample of its window, or half a step
    # before or after the last, in the direction of the pass
    thresholds = levels()
    plan, _ = planned(thresholds)
    window = window_of(plan, 6, direction)
    end = window.start if side == "start" else window.end(plan.step)
    moved = list(thresholds)
    moved[5] = end + direction * shift * STEP
    up = moved if direction > 0 else thresholds
    down = moved if direction < 0 else thresholds
    bench(tmp_path, thresholds, up=up, down=down)
    name = ("rise" if direction > 0 else "fall") + "_margin_" + (
        "below" if (side == "start") == (direction > 0) else "above") + "_lsb"
    if fails:
        with pytest.raises(SimulationError, match="transition 6 lies outside"):
            figures(tmp_path)
    else:
        result = figures(tmp_path)
        assert float(result[name]) == pytest.approx(1 / 32 if side == "start" else 0, abs=1e-6)


def test_last_transition_past_its_window_fails(tmp_path):
    thresholds = levels()
    plan, _ = planned(thresholds)
    moved = list(thresholds)
    moved[14] = window_of(plan, 15, 1).end(plan.step) + 0.5 * STEP
    bench(tmp_path, thresholds, up=moved, down=thresholds)
    with pytest.raises(SimulationError, match="no rising window holds transition 15"):
        figures(tmp_path)


@pytest.mark.parametrize("level, fails", [
    (0.2 * VDD + 0.001, True), (0.2 * VDD - 0.001, False),
    (0.8 * VDD - 0.001, True), (0.8 * VDD + 0.001, False),
])
def test_undecided_d_at_a_capture_edge(tmp_path, level, fails):
    plan, _ = planned(levels())
    n = sample_index(plan, 2, 1, 4)     # count 2 (0011) there
    bit = 0 if level > VDD / 2 else 2
    bench(tmp_path, levels(), levels_at={(n, bit): level})
    if fails:
        with pytest.raises(SimulationError, match="between 0.2 and 0.8 of the supply"):
            figures(tmp_path)
    else:
        figures(tmp_path)


# FILES

def test_missing_record_fails(tmp_path):
    bench(tmp_path, levels())
    (tmp_path / ramp.RECORD_FILE).unlink()
    with pytest.raises(SimulationError, match="ramp.txt: ngspice wrote no data"):
        figures(tmp_path)


def test_missing_window_table_fails(tmp_path):
    bench(tmp_path, levels())
    (tmp_path / ramp_plan.WINDOW_FILE).unlink()
    with pytest.raises(SimulationError, match="ramp_windows.txt: ngspice wrote no data"):
        figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / ramp.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="not a number"):
        figures(tmp_path)


def test_record_cut_short_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / ramp.RECORD_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(SimulationError, match="samples from .* where .* plans"):
        figures(tmp_path)


def test_record_with_one_clk_edge_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / ramp.RECORD_FILE
    lines = path.read_text().splitlines()
    edge = ramp_plan.SHORTEST_GAP + 3e-9
    kept = [line for line in lines[1:] if float(line.split()[0]) < edge + 8e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(SimulationError, match="rising clk edges"):
        figures(tmp_path)


def edit_window(folder, line, fields):
    """The window table with the fields of one line, by column, replaced."""
    path = folder / ramp_plan.WINDOW_FILE
    lines = path.read_text().splitlines()
    values = lines[line].split()
    for column, value in fields.items():
        values[column] = value
    lines[line] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")


def test_window_with_no_level_fails(tmp_path):
    bench(tmp_path, levels())
    edit_window(tmp_path, 3, {2: "4", 3: "3"})
    with pytest.raises(SimulationError, match="window 3 holds levels 4 to 3"):
        figures(tmp_path)


def test_windows_out_of_order_fail(tmp_path):
    bench(tmp_path, levels())
    edit_window(tmp_path, 2, {1: "-1"})
    with pytest.raises(SimulationError, match="not every rising one and then every falling one"):
        figures(tmp_path)


def test_post_script_fails_on_a_missing_folder(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "nowhere")]) == 1
    assert "ngspice wrote no data" in capsys.readouterr().err
