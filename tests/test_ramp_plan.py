import numpy
import pytest

from addunit.checks import ramp_plan
from addunit.checks.ramp_plan import Level
from addunit.spice import SimulationError

LSB = 0.01
STEP = LSB / 32
SLOPE = STEP / ramp_plan.PERIOD
ERROR = 1 / 32


def flat(levels_v, lag=0.0, slope=SLOPE):
    """Levels at levels_v whose crossings lie lag apart in time on a triangle of this slope."""
    return [Level(k, level + lag * slope, level - lag * slope, slope, slope)
            for k, level in enumerate(levels_v, start=1)]


def even(start=0.65):
    return [start + k * LSB for k in range(15)]


def rising(plan):
    return [window for window in plan.windows if window.direction > 0]


def falling(plan):
    return [window for window in plan.windows if window.direction < 0]


# LEVELS FROM A PRE-PASS RECORD

def prepass_record(path, levels_v, lag=20e-9, vdd=1.8, skip_rise=None, skip_fall=None):
    """A triangle of vin from 0.6 V to 0.9 V and back at 50 mV/us, with tk high while vin is
    past its level, lag behind vin."""
    time = numpy.arange(0, 12.0e-6 + 1e-12, 5e-9)
    turn = 6e-6
    vin = numpy.where(time < turn, 0.6 + 50e3 * time, 0.9 - 50e3 * (time - turn))
    columns = {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(vin)": vin}
    for k, level in enumerate(levels_v, start=1):
        late = numpy.interp(time - lag, time, vin)
        high = late >= level
        if k == skip_rise:
            high[:] = False
        if k == skip_fall:
            high = time >= numpy.interp(level, vin[time < turn], time[time < turn]) + lag
        columns[f"v(xdut.t{k})"] = numpy.where(high, vdd, 0.0)
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    numpy.savetxt(path, rows, fmt="% .9e", header=" ".join(names), comments="")
    return path


def test_levels_and_lag_read_from_a_triangle(tmp_path):
    path = prepass_record(tmp_path / "pre.txt", even(), lag=20e-9)
    found = ramp_plan.levels(path)
    for level, expected in zip(found, even()):
        assert level.level == pytest.approx(expected, abs=0.3e-3)
        assert level.lag == pytest.approx(20e-9, abs=5e-9)
        assert level.rise_slope == pytest.approx(50e3)


def test_prepass_record_that_never_rises_fails(tmp_path):
    path = prepass_record(tmp_path / "pre.txt", even(), skip_rise=7)
    with pytest.raises(SimulationError, match=r"t7 does not rise through 0\.9000 V"):
        ramp_plan.levels(path)


def test_prepass_record_that_never_falls_back_fails(tmp_path):
    path = prepass_record(tmp_path / "pre.txt", even(), skip_fall=12)
    with pytest.raises(SimulationError, match=r"t12 after it rises at .* does not fall"):
        ramp_plan.levels(path)


def test_prepass_record_without_a_probe_fails(tmp_path):
    path = prepass_record(tmp_path / "pre.txt", even())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.t9)", "v(xdut.t99)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match=r"no column v\(xdut\.t9\)"):
        ramp_plan.levels(path)


def test_plan_script_reports_a_missing_crossing(tmp_path, capsys):
    prepass_record(tmp_path / ramp_plan.PREPASS_FILE, even(), skip_rise=3)
    assert ramp_plan.main(["ramp", str(tmp_path), "--error-lsb", str(ERROR)]) == 1
    assert "Error: ramp plan:" in capsys.readouterr().err
    assert not (tmp_path / ramp_plan.VIN_PLAN).exists()


def test_plan_script_needs_the_error_for_the_ramp(tmp_path):
    prepass_record(tmp_path / ramp_plan.PREPASS_FILE, even())
    with pytest.raises(SystemExit):
        ramp_plan.main(["ramp", str(tmp_path)])


# PREDICTED SHIFT

@pytest.mark.parametrize("rise, fall", [(0.7015, 0.7005), (0.7005, 0.7015)])
def test_shift_from_unequal_crossings_in_either_order(rise, fall):
    # the pre-pass at half the ramp's slope, so the ramp's shift is twice its own
    levels_found = flat(even())
    levels_found[5] = Level(6, rise, fall, SLOPE / 2, SLOPE / 2)
    plan = ramp_plan.windows(levels_found, ERROR)
    shift = (rise - fall) / 2 * 2
    up = rising(plan)[5]
    down = falling(plan)[15 - 6]
    assert (up.first, down.first) == (6, 6)
    centre_up = (up.start + up.end(plan.step)) / 2
    centre_down = (down.start + down.end(plan.step)) / 2
    assert centre_up == pytest.approx(0.701 + shift + STEP / 2, abs=1e-9)
    assert centre_down == pytest.approx(0.701 - shift - STEP / 2, abs=1e-9)


def test_window_holds_the_error_and_a_step_either_side():
    plan = ramp_plan.windows(flat(even()), ERROR)
    for window in plan.windows:
        low, high = window.bounds(plan.step)
        assert high - low == pytest.approx(2 * (ERROR * LSB + STEP))
        assert window.samples == 5
    # the predicted crossing lies halfway between two samples, and the sample past it in the
    # middle of the window
    first = rising(plan)[0]
    assert (0.65 - first.start) / STEP == pytest.approx(1.5)
    last = falling(plan)[-1]
    assert (last.start - 0.65) / STEP == pytest.approx(1.5)


@pytest.mark.parametrize("lags", [(8e-9, 23e-9), (23e-9, 8e-9)])
def test_runup_is_three_times_the_largest_lag(lags):
    levels_found = flat(even(), lag=lags[0])
    levels_found[9] = flat([0.74], lag=lags[1])[0]
    plan = ramp_plan.windows(levels_found, ERROR)
    assert plan.lag == pytest.approx(23e-9)
    assert plan.runup == pytest.approx(3 * 23e-9)


def test_runup_is_never_shorter_than_the_shortest_gap():
    plan = ramp_plan.windows(flat(even(), lag=-2e-9), ERROR)
    assert plan.lag == 0
    assert plan.runup == ramp_plan.SHORTEST_GAP


# MERGING

def test_windows_that_overlap_merge():
    levels_v = even()
    levels_v[8] = levels_v[7] + 0.1 * LSB
    plan = ramp_plan.windows(flat(levels_v), ERROR)
    assert len(rising(plan)) == 14 and len(falling(plan)) == 14
    up = [window for window in rising(plan) if window.first == 8][0]
    down = [window for window in falling(plan) if window.first == 8][0]
    assert (up.last, down.last) == (9, 9)
    assert up.end(plan.step) >= levels_v[8] + ERROR * LSB + STEP
    assert down.end(plan.step) <= levels_v[7] - ERROR * LSB - STEP


def test_windows_apart_by_less_than_the_runup_merge():
    # 0.25 LSB apart: the windows do not overlap, but the run-up of the second would reach back
    # into the first
    levels_v = even()
    levels_v[4] = levels_v[3] + 0.25 * LSB
    plan = ramp_plan.windows(flat(levels_v, lag=30e-9), ERROR)
    assert [(window.first, window.last) for window in rising(plan)][3] == (4, 5)


def test_windows_a_lsb_apart_stay_apart():
    plan = ramp_plan.windows(flat(even(), lag=30e-9), ERROR)
    assert len(plan.windows) == 30
    assert [window.first for window in falling(plan)] == list(range(15, 0, -1))


def test_wide_error_merges_every_window_into_one_each_way():
    plan = ramp_plan.windows(flat(even()), 2.0)
    assert [(window.direction, window.first, window.last) for window in plan.windows] == \
        [(1, 1, 15), (-1, 1, 15)]


# SCHEDULE

def test_schedule_samples_each_window_on_its_grid():
    plan = ramp_plan.windows(flat(even(), lag=12e-9), ERROR)
    timing = ramp_plan.schedule(plan)
    times, values = timing.points[0::2], timing.points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for (delay, pulses), window in zip(timing.trains, plan.windows):
        edges = delay + ramp_plan.EDGE / 2 + numpy.arange(window.samples) * ramp_plan.PERIOD
        expected = window.start + window.direction * numpy.arange(window.samples) * plan.step
        assert numpy.interp(edges, times, values) == pytest.approx(expected, abs=1e-9)
    assert timing.trains[-1][1] == plan.windows[-1].samples + 1


def test_vin_runs_up_for_the_runup_before_each_window():
    plan = ramp_plan.windows(flat(even(), lag=25e-9), ERROR)
    timing = ramp_plan.schedule(plan)
    times, values = numpy.array(timing.points[0::2]), numpy.array(timing.points[1::2])
    for (delay, _), window in zip(timing.trains[1:], plan.windows[1:]):
        edge = delay + ramp_plan.EDGE / 2
        before = numpy.linspace(edge - plan.runup, edge, 7)
        slope = numpy.diff(numpy.interp(before, times, values)) / numpy.diff(before)
        assert slope == pytest.approx(window.direction * plan.slope, rel=1e-6)


def test_clock_gaps_leave_a_whole_period_between_edges():
    plan = ramp_plan.windows(flat(even(), lag=0.0), ERROR)
    timing = ramp_plan.schedule(plan)
    edges = []
    for delay, pulses in timing.trains:
        edges += list(delay + numpy.arange(pulses) * ramp_plan.PERIOD)
    assert numpy.diff(edges).min() >= ramp_plan.PERIOD - 1e-15
