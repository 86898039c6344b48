import numpy
import pytest

from addunit.checks import clocked, clocked_run
from addunit.checks.gray_code import TABLE_2
from addunit.spice import SimulationError
from records import VDD, converter_record
from test_linearity import LSB, run_folder
from test_linearity import series as even_series

PERIOD = 10e-9
STOP = 656e-9
EDGES = numpy.arange(5.05e-9, STOP, PERIOD)
RAMP = 64 * PERIOD


def series():
    """T1 to T15 1 LSB apart."""
    return even_series([1.0] * 14)


def word(count):
    return int(TABLE_2[count], 2)


def vin_of(levels, direction, phase):
    """Times and values of the ramp's PWL, as the bench gives it."""
    low, high = levels[0] - LSB, levels[-1] + LSB
    start = clocked_run.start(phase)
    v_start, v_stop = (low, high) if direction == "rise" else (high, low)
    return [0.0, start, start + RAMP, STOP], [v_start, v_start, v_stop, v_stop]


def ramp_record(path, levels, direction, phase, lag=0.0, lags=None, words=None, bits=None,
                stop=STOP):
    """Record of a converter whose t(k) follows vin past T(k) after its lag, latched at each
    rising edge and read at the next. words maps a sample to a word in place of its own; bits
    maps (sample, j) to the level of d(j) at its capture."""
    lags = lags or {}
    words = words or {}
    times, values = vin_of(levels, direction, phase)
    edges = EDGES[EDGES < stop]
    latched = []
    for n, edge in enumerate(edges):
        thermometer = [float(numpy.interp(edge - lags.get(k, lag), times, values)) >= level
                       for k, level in enumerate(levels, start=1)]
        count = sum(thermometer)
        latched.append(words.get(n, word(count)))

    converter_record(path, times, values, edges, latched, stop, bits)
    return latched


def bench(folder, levels, dc_levels=None, **kwargs):
    """The levels run and twenty ramps, each made with kwargs."""
    (folder / clocked.LEVELS_FOLDER).mkdir(parents=True, exist_ok=True)
    run_folder(folder / clocked.LEVELS_FOLDER, dc_levels or levels)
    for direction in clocked.DIRECTIONS:
        for phase in range(clocked.PHASES):
            name = clocked.ramp_name(direction, phase)
            ramp_record(folder / name / clocked.RECORD_FILE, levels, direction, phase, **kwargs)
    return folder


def figures(folder):
    return dict(line.split(" = ") for line in clocked.figures(folder, None))


# STATIC CODES

def test_static_word_counts_levels_at_and_below():
    levels = series()
    assert clocked.static_word(levels, levels[0] - 1e-6) == word(0)
    assert clocked.static_word(levels, levels[0]) == word(1)
    assert clocked.static_word(levels, levels[6] + 1e-6) == word(7)
    assert clocked.static_word(levels, levels[-1] + LSB) == word(15)


def test_bubble_gives_the_or_of_both_word_lines():
    # T7 below T5, as with comparator 7's pfet halved: between T7 and T5, t1 to t4 and t7 are
    # high, so word lines 4 (t4 and not t5) and 7 (t7 and not t8) fire and d is 0110 | 0100
    levels = series()
    levels[6] = levels[3] + 0.5 * LSB
    vin = levels[3] + 0.7 * LSB
    assert clocked.static_word(levels, vin) == 0b0110
    assert clocked.static_word(levels, levels[6] - 0.1 * LSB) == word(4)
    assert clocked.static_word(levels, levels[4] + 0.1 * LSB) == word(5) | word(7)


def test_words_between_take_every_level_inside():
    levels = series()
    low, high = levels[2] - 0.1 * LSB, levels[4]
    assert clocked.words_between(levels, low, high) == {word(2), word(3), word(4), word(5)}
    assert clocked.words_between(levels, low, high, upper=False) == {word(2), word(3), word(4)}


# ONE RAMP

def test_ideal_converter_gives_no_error(tmp_path):
    result = figures(bench(tmp_path, series(), lag=5e-9))
    assert result["code_errors"] == "0"
    assert result["unshown_crossings"] == "0"
    assert 5.0 <= float(result["slowest_crossing_ns"]) < 6.0
    assert float(result["lsb_mv"]) == pytest.approx(10.0, abs=1e-3)


def test_old_code_inside_the_period_is_not_an_error(tmp_path):
    # at phase 5 each crossing lies 4.9 ns after an edge, so with a lag of 8 ns the next sample,
    # 5.1 ns later, still reads the old code, which its period holds
    levels = series()
    path = tmp_path / "rise_5" / clocked.RECORD_FILE
    ramp_record(path, levels, "rise", 5, lag=8e-9)
    ramp = clocked.judge(levels, clocked.record(path, clocked.RECORD_COLUMNS), "rise_5", True,
                         path)
    assert ramp.errors == []
    assert ramp.delays[1] == pytest.approx(15.1, abs=1e-3)


@pytest.mark.parametrize("lag, errors", [(9.8e-9, 0), (10.2e-9, 1)])
def test_code_of_an_input_just_before_the_period_is_an_error(tmp_path, lag, errors):
    # at phase 0 T1 is crossed 0.1 ns before an edge; the sample at the next edge sees only
    # inputs above T1, so with a lag past 10.1 ns it reads count 0 from before its period
    levels = series()
    path = tmp_path / "rise_0" / clocked.RECORD_FILE
    ramp_record(path, levels, "rise", 0, lags={1: lag})
    ramp = clocked.judge(levels, clocked.record(path, clocked.RECORD_COLUMNS), "rise_0", True,
                         path)
    assert len(ramp.errors) == errors
    if errors:
        assert ramp.errors[0].word == word(0)
        assert ramp.errors[0].low > levels[0]


def test_undecided_bit_is_an_error(tmp_path):
    levels = series()
    path = tmp_path / "fall_2" / clocked.RECORD_FILE
    ramp_record(path, levels, "fall", 2, bits={(30, 1): 0.5 * VDD})
    ramp = clocked.judge(levels, clocked.record(path, clocked.RECORD_COLUMNS), "fall_2", False,
                         path)
    assert [sample.word for sample in ramp.errors] == [None]


# EVERY RAMP

def test_errors_are_summed_over_phases_and_directions(tmp_path):
    # one wrong word in each of three ramps, two of them in one ramp
    levels = series()
    bench(tmp_path, levels, lag=3e-9)
    ramp_record(tmp_path / "rise_3" / clocked.RECORD_FILE, levels, "rise", 3, lag=3e-9,
                words={20: word(12)})
    ramp_record(tmp_path / "fall_7" / clocked.RECORD_FILE, levels, "fall", 7, lag=3e-9,
                words={10: word(0), 40: word(15)})
    result = figures(tmp_path)
    assert result["code_errors"] == "3"
    listed = (tmp_path / clocked.ERRORS_FILE).read_text().splitlines()[1:]
    assert [line.split()[0] for line in listed] == ["rise_3", "fall_7", "fall_7"]


def test_lag_on_t1_fails_only_the_phase_just_before_an_edge(tmp_path):
    # 10.5 ns on T1 in both directions: phase 0 gives one error each way, and phase 9, whose
    # crossing lies 8.9 ns after an edge, is caught only past 11.1 ns
    result = figures(bench(tmp_path, series(), lags={1: 10.5e-9}))
    assert result["code_errors"] == "2"
    assert result["slowest_rise_level"] == "1"
    assert 10.5 <= float(result["slowest_crossing_ns"]) < 11.5


def test_bubble_from_the_dc_levels_is_judged_by_the_back_end_rule(tmp_path):
    # a converter with comparator 7 below comparator 5 gives the OR of two words between them,
    # which its own static codes allow
    levels = series()
    levels[6] = levels[3] + 0.5 * LSB
    folder = tmp_path
    (folder / clocked.LEVELS_FOLDER).mkdir()
    run_folder(folder / clocked.LEVELS_FOLDER, levels)
    for direction in clocked.DIRECTIONS:
        for phase in range(clocked.PHASES):
            times, values = vin_of(levels, direction, phase)
            latched = {}
            for n, edge in enumerate(EDGES):
                vin = float(numpy.interp(edge - 2e-9, times, values))
                latched[n] = clocked.static_word(levels, vin)
            ramp_record(folder / clocked.ramp_name(direction, phase) / clocked.RECORD_FILE,
                        series(), direction, phase, words=latched)
    result = figures(folder)
    assert result["code_errors"] == "0"
    assert result["unshown_crossings"] == "0"


@pytest.mark.parametrize("lags, slowest, level", [
    ({3: 7e-9, 12: 8e-9}, 8.0, "12"),
    ({3: 8e-9, 12: 7e-9}, 8.0, "3"),
])
def test_slowest_crossing_in_either_order(tmp_path, lags, slowest, level):
    result = figures(bench(tmp_path, series(), lag=2e-9, lags=lags))
    assert result["slowest_rise_level"] == level
    assert result["slowest_fall_level"] == level
    assert slowest <= float(result["slowest_crossing_ns"]) < slowest + 1


def test_crossing_that_no_sample_shows_is_counted(tmp_path):
    # t15 never rises: the rising ramps read count 14 where 15 is due
    levels = series()
    result = figures(bench(tmp_path, levels, lags={15: 1e-3}))
    assert result["unshown_crossings"] == "2"
    assert int(result["code_errors"]) > 0


# FILES

def test_missing_ramp_fails(tmp_path):
    bench(tmp_path, series())
    (tmp_path / "fall_4" / clocked.RECORD_FILE).unlink()
    with pytest.raises(SimulationError, match="fall_4"):
        clocked.read(tmp_path)


def test_missing_levels_fail(tmp_path):
    bench(tmp_path, series())
    (tmp_path / clocked.LEVELS_FOLDER / "thresholds.txt").unlink()
    with pytest.raises(SimulationError, match="thresholds.txt"):
        clocked.read(tmp_path)


def test_garbled_line_fails(tmp_path):
    bench(tmp_path, series())
    path = tmp_path / "rise_6" / clocked.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="rise_6.*not a number"):
        clocked.read(tmp_path)


def test_ramp_that_stops_short_of_a_level_fails(tmp_path):
    levels = series()
    bench(tmp_path, levels)
    # at 500 ns the ramp has passed T12 but not T13
    ramp_record(tmp_path / "rise_1" / clocked.RECORD_FILE, levels, "rise", 1, stop=500e-9)
    with pytest.raises(SimulationError, match=r"rise_1.*T\(13\).*does not rise"):
        clocked.read(tmp_path)


def test_dc_level_that_did_not_cross_fails(tmp_path):
    bench(tmp_path, series())
    run_folder(tmp_path / clocked.LEVELS_FOLDER, series()[:14] + [2.0])
    with pytest.raises(SimulationError, match="t15"):
        clocked.read(tmp_path)


def test_phases_without_a_crossing_just_before_an_edge_fail(tmp_path):
    # the levels that the judge reads lie 0.3 ns of the ramp above those that placed the phases,
    # so every crossing lies 0.8 ns before an edge or more
    levels = series()
    bench(tmp_path, levels, dc_levels=[level + 0.0075 * LSB for level in levels])
    with pytest.raises(SimulationError, match=r"T\(1\) within 0.5 ns before"):
        clocked.read(tmp_path)


def test_post_script_fails_on_a_missing_folder(tmp_path, capsys):
    assert clocked.main([str(tmp_path / "none")]) == 1
    assert "error:" in capsys.readouterr().err


# COMMAND

def test_phase_0_crosses_t1_just_before_an_edge():
    levels = series()
    plans = clocked_run.plan(levels)
    assert len(plans) == 20
    name, v_start, v_stop, t_start = plans[0]
    assert name == "rise_0"
    assert v_start == pytest.approx(levels[0] - LSB)
    assert v_stop == pytest.approx(levels[-1] + LSB)
    crossing = t_start + RAMP / 16
    assert crossing == pytest.approx(EDGES[4] - 0.1e-9)
    assert [t for *_, t in plans[:10]] == pytest.approx(t_start + numpy.arange(10) * 1e-9)
    fall = plans[10]
    assert fall[0] == "fall_0" and fall[1] == pytest.approx(levels[-1] + LSB)


def test_plan_of_falling_levels_fails():
    with pytest.raises(SimulationError, match="not above"):
        clocked_run.plan(series()[::-1])


def test_deck_takes_header_and_cells_after_its_title(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* bench: title\nVdd vdd 0 {vdd}\n.end\n")
    lines = clocked_run.deck(source, "/h.spice", "/c.spice")
    assert lines == ["* bench: title", ".include /h.spice", ".include /c.spice",
                     "Vdd vdd 0 {vdd}"]
    with pytest.raises(SimulationError, match="no such deck"):
        clocked_run.deck(tmp_path / "none.sp", "/h", "/c")


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for name in clocked_run.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert clocked_run.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_ramp_fails_the_command(tmp_path, monkeypatch, capsys):
    levels = series()
    bench(tmp_path, levels)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "/h"),
                        ("SIGNOFF_NETLIST", "/c")):
        monkeypatch.setenv(name, str(value))

    def fake_run(lines, folder, name):
        if folder.name == "fall_8":
            raise SimulationError(f"{folder}/run.sp: ngspice failed (exit 1): timestep too small")

    monkeypatch.setattr(clocked_run, "run", fake_run)
    assert clocked_run.main(["--jobs", "2"]) == 1
    err = capsys.readouterr().err
    assert "1 of 20 ramps failed" in err and "fall_8" in err


@pytest.mark.parametrize("usable, ramps", [(1, 1), (2, 1), (8, 7)])
def test_one_core_is_left_to_signoff(monkeypatch, usable, ramps):
    monkeypatch.setattr(clocked_run.os, "sched_getaffinity", lambda pid: set(range(usable)))
    assert clocked_run.cores() == ramps
