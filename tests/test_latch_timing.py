import pytest

from addunit.checks import latch_timing

VDD = 1.8


def trials(latch, edge, captured_ns, width_ps=1.0):
    """A closed bisection: two captured trials up to captured_ns and two missed from width_ps
    later."""
    new, old = (1.7, 0.1) if edge == "rise" else (0.1, 1.7)
    missed_ns = captured_ns + width_ps * 1e-3
    return [(latch, edge, captured_ns - 0.1, new, VDD), (latch, edge, captured_ns, new, VDD),
            (latch, edge, missed_ns, old, VDD), (latch, edge, missed_ns + 0.1, old, VDD)]


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(folder, rows, delays=((8, "rise", 0.2),)):
    write(folder / latch_timing.TRIALS_FILE, latch_timing.TRIALS_HEADER, rows)
    write(folder / latch_timing.DELAY_FILE, latch_timing.DELAY_HEADER, delays)
    return folder


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def failure(folder, capsys):
    assert latch_timing.main([str(folder)]) == 1
    return capsys.readouterr().err


def test_hand_calculation(tmp_path, capsys):
    rows = trials(8, "rise", -0.120) + trials(3, "fall", -0.095)
    run_folder(tmp_path, rows, [(8, "rise", 0.210), (3, "fall", 0.185), (8, "fall", 0.150)])
    assert latch_timing.main([str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["setup_ns"] == pytest.approx(0.120)
    assert printed["hold_ns"] == pytest.approx(-0.094)
    assert printed["clk_to_w_ns"] == pytest.approx(0.210)
    assert printed["setup_ns_l03_fall"] == pytest.approx(0.095)
    assert printed["hold_ns_l08_rise"] == pytest.approx(-0.119)


@pytest.mark.parametrize("rise_ns, fall_ns", [(-0.120, -0.095), (-0.095, -0.120)])
def test_largest_setup_and_hold_in_either_order(tmp_path, rise_ns, fall_ns):
    path = write(tmp_path / "trials.txt", latch_timing.TRIALS_HEADER,
                 trials(8, "rise", rise_ns) + trials(8, "fall", fall_ns))
    result = latch_timing.Timing(latch_timing.boundaries(path), {(8, "rise"): 0.2})
    assert result.setup_ns == pytest.approx(0.120)
    assert result.hold_ns == pytest.approx(-0.094)


@pytest.mark.parametrize("first, second", [(0.210, 0.185), (0.185, 0.210)])
def test_largest_delay_in_either_order(tmp_path, first, second):
    path = write(tmp_path / "delays.txt", latch_timing.DELAY_HEADER,
                 [(8, "rise", first), (8, "fall", second)])
    assert max(latch_timing.delays(path).values()) == pytest.approx(0.210)


@pytest.mark.parametrize("width_ps, closed", [(1.0, True), (1.00001, False)])
def test_bracket_of_one_picosecond(tmp_path, capsys, width_ps, closed):
    run_folder(tmp_path, trials(8, "rise", -0.1005, width_ps))
    if closed:
        assert latch_timing.main([str(tmp_path)]) == 0
    else:
        assert "bisection did not close" in failure(tmp_path, capsys)


def test_bracket_width_is_a_parameter(tmp_path):
    path = write(tmp_path / "trials.txt", latch_timing.TRIALS_HEADER, trials(8, "rise", -0.1, 0.001))
    assert latch_timing.boundaries(path, 1e-3)[8, "rise"].captured_ns == pytest.approx(-0.1)
    with pytest.raises(latch_timing.SimulationError, match="did not close"):
        latch_timing.boundaries(path, 0.5e-3)


def test_edge_that_never_shows_at_l_fails(tmp_path, capsys):
    rows = [(8, "fall", edge_ns, 1.7, VDD) for edge_ns in (-0.2, -0.1, 0.0)]
    assert "the t edge never shows at l" in failure(run_folder(tmp_path, rows), capsys)


def test_bisection_that_does_not_bracket_fails(tmp_path, capsys):
    rows = [(8, "rise", edge_ns, 1.7, VDD) for edge_ns in (-0.2, -0.1, 0.0)]
    assert "does not bracket the boundary" in failure(run_folder(tmp_path, rows), capsys)


def test_capture_after_a_miss_fails(tmp_path, capsys):
    rows = trials(8, "rise", -0.1) + [(8, "rise", 0.05, 1.7, VDD)]
    error = failure(run_folder(tmp_path, rows), capsys)
    assert "latch_trials.txt:6" in error
    assert "not monotonic in the edge time" in error


def test_level_at_half_the_supply_is_undecided(tmp_path, capsys):
    rows = trials(8, "rise", -0.1) + [(8, "rise", -0.3, VDD / 2, VDD)]
    assert "latch_trials.txt:6: l(8) at 0.9 V sits at half the supply" in failure(
        run_folder(tmp_path, rows), capsys)


@pytest.mark.parametrize("line, says", [
    ("8 rise -0.1x 1.7 1.8", "edge_ns '-0.1x' is not a number"),
    ("8 rise nan 1.7 1.8", "edge_ns 'nan' is not a finite number"),
    ("8 rise -0.1 1.7", "4 values for 5 columns"),
    ("8 up -0.1 1.7 1.8", "edge 'up' is not one of rise, fall"),
])
def test_garbled_line_fails(tmp_path, capsys, line, says):
    path = run_folder(tmp_path, trials(8, "rise", -0.1)) / latch_timing.TRIALS_FILE
    path.write_text(path.read_text() + line + "\n")
    assert f"latch_trials.txt:6: {says}" in failure(tmp_path, capsys)


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("latch edge edge_ns l_v\n", "is not 'latch edge edge_ns l_v vdd_v'"),
])
def test_empty_or_wrong_header_fails(tmp_path, capsys, text, says):
    run_folder(tmp_path, trials(8, "rise", -0.1))
    (tmp_path / latch_timing.TRIALS_FILE).write_text(text)
    assert says in failure(tmp_path, capsys)


def test_word_line_before_the_clock_fails(tmp_path, capsys):
    run_folder(tmp_path, trials(8, "rise", -0.1), [(8, "rise", 0.2), (8, "fall", 0.0)])
    error = failure(tmp_path, capsys)
    assert "clk_to_w.txt:3" in error
    assert "w moved before the clock" in error


def test_missing_file_fails(tmp_path, capsys):
    run_folder(tmp_path, trials(8, "rise", -0.1))
    (tmp_path / latch_timing.DELAY_FILE).unlink()
    assert "clk_to_w.txt: no such file" in failure(tmp_path, capsys)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_timing.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
