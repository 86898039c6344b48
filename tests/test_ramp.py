import numpy
import pytest

from addunit.checks import ramp
from addunit.checks.gray_code import TABLE_2
from addunit.spice import SimulationError

VDD = 1.8
LSB = 0.01
STEP = LSB / 32
PERIOD = 10e-9
HOLD = 3                    # samples held at the window's start
HALF = 0.25 * LSB


def levels(steps=None, start=0.65):
    """T1 to T15 from steps in LSB."""
    steps = steps or [1.0] * 14
    result = [start]
    for step in steps:
        result.append(result[-1] + step * LSB)
    return result


def count(vin, thresholds):
    return sum(vin >= level for level in thresholds)


def windows_of(thresholds):
    """Windows of half-width HALF around the levels in rising order, merged where they overlap."""
    order = sorted(range(len(thresholds)), key=lambda k: thresholds[k])
    groups = [[order[0]]]
    for k in order[1:]:
        if thresholds[k] - HALF <= thresholds[groups[-1][-1]] + HALF:
            groups[-1].append(k)
        else:
            groups.append([k])
    return groups


def window_samples(low, cycles, rise, fall, first, falling_first=False, codes=None,
                   levels_at=None, start_from=None):
    """Samples of one window as (vin, count, levels of d by bit): held for HOLD samples in the
    first window, or moved to in one sample and held for two in the others, then a triangle of
    `cycles` samples a side at STEP a sample. rise(vin) and fall(vin) give the count on each side.
    codes maps a sample to a count in place of its own; levels_at maps (sample, bit) to the level
    of d there at the capture edge."""
    codes = codes or {}
    levels_at = levels_at or {}
    moves = list(range(1, cycles + 1)) + list(range(cycles - 1, -1, -1))
    if falling_first:
        moves = [cycles - move for move in moves]
    begin = moves[-1]
    if first:
        lead = [low + begin * STEP] * HOLD
    else:
        lead = [(start_from + low + begin * STEP) / 2] + [low + begin * STEP] * 2
    vin = lead + [low + move * STEP for move in moves]
    turn = len(lead) + cycles - 1
    result = []
    for n, value in enumerate(vin):
        up = (n <= turn) != falling_first
        code = codes.get(n, rise(value) if up else fall(value))
        result.append((value, code, {j: level for (m, j), level in levels_at.items() if m == n}))
    return result


def record(samples):
    """Waveforms for samples taken at the rising clk edges 5.05 + 10n ns. d moves 6 ns after
    the edge and is read at the next."""
    edges = [5.05e-9 + n * PERIOD for n in range(len(samples) + 1)]
    time = numpy.arange(0, edges[-1] + 3e-9, 0.1e-9)
    phase = numpy.mod(time - 5e-9, PERIOD)
    clk = numpy.where(phase < 0.1e-9, phase / 0.1e-9 * VDD,
                      numpy.where(phase < 5e-9, VDD,
                                  numpy.where(phase < 5.1e-9, (5.1e-9 - phase) / 0.1e-9 * VDD, 0)))
    clk = numpy.where(time < 5e-9, 0, clk)
    vin_wave = numpy.interp(time, edges[:-1], [vin for vin, _, _ in samples])
    columns = {"time": time, "v(vdd)": numpy.full_like(time, VDD), "v(vin)": vin_wave,
               "v(clk)": clk}
    for j in range(4):
        wave = numpy.zeros_like(time)
        for n, (_, code, levels_at) in enumerate(samples):
            bit = int(TABLE_2[code], 2) >> j & 1
            held = (time >= edges[n] + 6e-9) & (time < edges[n + 1] + 6e-9)
            wave[held] = levels_at.get(j, bit * VDD)
        columns[f"v(d{j})"] = wave
    return columns


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    numpy.savetxt(path, rows, fmt="% .8e", header=" ".join(names), comments="")


def bench(folder, thresholds, lag=0.0, falling_first=False, edit=None, output=None):
    """Run files for every window; lag shifts the rising transitions up and the falling ones down.
    edit(number, kwargs) may change a window's arguments. The windows stand on thresholds, and
    the count is taken from output where it is given."""
    output = output or thresholds
    rows = []
    samples = []
    for number, group in enumerate(windows_of(thresholds), start=1):
        inside = sorted(thresholds[k] for k in group)
        low = inside[0] - HALF
        high = inside[-1] + HALF
        cycles = int(numpy.ceil((high - low) / STEP))
        kwargs = dict(low=low, cycles=cycles,
                      rise=lambda v: count(v - lag, output),
                      fall=lambda v: count(v + lag, output),
                      first=number == 1, falling_first=falling_first,
                      start_from=samples[-1][0] if samples else None)
        if edit:
            edit(number, kwargs)
        start = 5.05e-9 + len(samples) * PERIOD - 1e-9
        lead = HOLD if number == 1 else 3
        turn = start + (lead + kwargs["cycles"] - 1) * PERIOD + 2e-9
        samples += window_samples(**kwargs)
        rows.append([number, min(group) + 1, max(group) + 1, low, low + cycles * STEP, cycles,
                     start, turn])
    write(folder / "ramp.txt", record(samples))
    table = {name: numpy.array([row[i] for row in rows], dtype=float)
             for i, name in enumerate(["window", "first_k", "last_k", "lower", "upper",
                                       "periods", "start_time", "turn_time"])}
    write(folder / "ramp_windows.txt", table)


def figures(folder):
    return dict(line.split(" = ") for line in ramp.figures(folder, None))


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
    bench(tmp_path, thresholds, lag=0.1 * LSB)
    result = figures(tmp_path)
    assert float(result["t07"]) == pytest.approx(thresholds[6], abs=STEP)
    assert float(result["hysteresis_lsb"]) == pytest.approx(0.2, abs=2 / 32)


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


@pytest.mark.parametrize("falling_first", [False, True])
@pytest.mark.parametrize("lags", [(0.05, 0.15), (0.15, 0.05)])
def test_largest_hysteresis_in_either_order(tmp_path, falling_first, lags):
    thresholds = levels()

    def edit(number, kwargs):
        lag = (lags[0] if number == 4 else lags[1] if number == 9 else 0) * LSB
        kwargs["rise"] = lambda v: count(v - lag, thresholds)
        kwargs["fall"] = lambda v: count(v + lag, thresholds)

    bench(tmp_path, thresholds, falling_first=falling_first, edit=edit)
    result = figures(tmp_path)
    assert float(result["hysteresis_lsb"]) == pytest.approx(0.3, abs=2 / 32)
    assert float(result["t04"]) == pytest.approx(thresholds[3], abs=STEP)


def test_falling_before_rising_reads_the_same_levels(tmp_path):
    thresholds = levels([1.2, 0.8] + [1.0] * 12)
    bench(tmp_path, thresholds, lag=0.1 * LSB, falling_first=True)
    result = figures(tmp_path)
    for k, level in enumerate(thresholds, start=1):
        assert float(result[f"t{k:02d}"]) == pytest.approx(level, abs=STEP)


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
    levels_drawn = levels()
    levels_drawn[6] = levels_drawn[3] + 0.6 * LSB
    held = sorted(levels_drawn)
    output = held[:4] + [held[5], held[6], held[6]] + held[7:]
    bench(tmp_path, levels_drawn, output=output)
    result = figures(tmp_path)
    assert result["missing_codes"] == "1"
    assert result["nonmonotonic_steps"] == "0"
    assert float(result["t06"]) == pytest.approx(float(result["t07"]))
    assert float(result["dnl_max_lsb"]) == pytest.approx(1.0, abs=2 / 32)


def test_one_sample_drop_is_nonmonotonic(tmp_path):
    thresholds = levels()

    def edit(number, kwargs):
        if number == 5:
            kwargs["codes"] = {HOLD + 12: 3}    # a count of 5 reads 3 for one sample
    bench(tmp_path, thresholds, edit=edit)
    assert figures(tmp_path)["nonmonotonic_steps"] == "1"


def test_falling_ramp_is_not_judged_for_monotonicity(tmp_path):
    thresholds = levels()

    def edit(number, kwargs):
        if number == 5:
            falling = HOLD + 2 * kwargs["cycles"] - 4
            kwargs["codes"] = {falling: 5}      # a count of 4 reads 5 on the way down
    bench(tmp_path, thresholds, edit=edit)
    assert figures(tmp_path)["nonmonotonic_steps"] == "0"


# WINDOWS

@pytest.mark.parametrize("shift, fails", [(-0.5, True), (0.5, False)])
def test_transition_at_the_window_start(tmp_path, shift, fails):
    # transition 3 half a step below or above the first sample of its window
    thresholds = levels()

    def edit(number, kwargs):
        if number == 3:
            moved = thresholds[:2] + [kwargs["low"] + shift * STEP] + thresholds[3:]
            kwargs["rise"] = lambda v: count(v, moved)
            kwargs["fall"] = lambda v: count(v, moved)
    bench(tmp_path, thresholds, edit=edit)
    if fails:
        with pytest.raises(SimulationError, match="transition 3 lies outside the window"):
            figures(tmp_path)
    else:
        assert float(figures(tmp_path)["t03"]) < thresholds[2]


@pytest.mark.parametrize("shift, fails", [(0.5, True), (-0.5, False)])
def test_transition_at_the_window_end(tmp_path, shift, fails):
    # transition 6 half a step above or below the top of its window
    thresholds = levels()

    def edit(number, kwargs):
        if number == 6:
            top = kwargs["low"] + kwargs["cycles"] * STEP
            moved = thresholds[:5] + [top + shift * STEP] + thresholds[6:]
            kwargs["rise"] = lambda v: count(v, moved)
            kwargs["fall"] = lambda v: count(v, moved)
    bench(tmp_path, thresholds, edit=edit)
    if fails:
        with pytest.raises(SimulationError, match="transition 6 lies outside the window"):
            figures(tmp_path)
    else:
        assert float(figures(tmp_path)["t06"]) > thresholds[5]


@pytest.mark.parametrize("level, fails", [
    (0.2 * VDD + 0.001, True), (0.2 * VDD - 0.001, False),
    (0.8 * VDD - 0.001, True), (0.8 * VDD + 0.001, False),
])
def test_undecided_d_at_a_capture_edge(tmp_path, level, fails):
    thresholds = levels()

    def edit(number, kwargs):
        if number == 2:
            bit = 1 if level > VDD / 2 else 0
            # count 1 (0001) shows d0 high; count 2 (0011) shows d1 high too
            kwargs["levels_at"] = {(1, 0 if bit else 1): level}
    bench(tmp_path, thresholds, edit=edit)
    if fails:
        with pytest.raises(SimulationError, match="between 0.2 and 0.8 of the supply"):
            figures(tmp_path)
    else:
        figures(tmp_path)


# FILES

def test_missing_record_fails(tmp_path):
    bench(tmp_path, levels())
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(SimulationError, match="ramp.txt: ngspice wrote no data"):
        figures(tmp_path)


def test_missing_window_table_fails(tmp_path):
    bench(tmp_path, levels())
    (tmp_path / "ramp_windows.txt").unlink()
    with pytest.raises(SimulationError, match="ramp_windows.txt: ngspice wrote no data"):
        figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / "ramp.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="not a number"):
        figures(tmp_path)


def test_empty_window_fails(tmp_path):
    # window 3 starts where window 4 does, so it holds no sample
    bench(tmp_path, levels())
    path = tmp_path / "ramp_windows.txt"
    rows = path.read_text().splitlines()
    rows[3] = " ".join(rows[3].split()[:-2] + rows[4].split()[-2:])
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match="window 3 turns at .* outside its own time"):
        figures(tmp_path)


def test_record_with_one_clk_edge_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / "ramp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")     # 10 ns: one clk edge
    with pytest.raises(SimulationError, match="rising clk edges"):
        figures(tmp_path)


def test_window_without_a_transition_fails(tmp_path):
    bench(tmp_path, levels())
    path = tmp_path / "ramp_windows.txt"
    path.write_text(path.read_text().replace(" 3.00000000e+00  3.00000000e+00  3.00000000e+00",
                                             " 3.00000000e+00  4.00000000e+00  3.00000000e+00"))
    with pytest.raises(SimulationError, match="window 3 holds transitions 4 to 3"):
        figures(tmp_path)


def test_post_script_fails_on_a_missing_folder(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "nowhere")]) == 1
    assert "ngspice wrote no data" in capsys.readouterr().err
