import pytest

from addunit.checks import latch_timing

VDD = 1.8


def trials(latch, edge, captured_fs, width_fs=1):
    """A closed bisection: two captured trials up to captured_fs and two missed from width_fs
    later."""
    new, old = (1.7, 0.1) if edge == "rise" else (0.1, 1.7)
    missed_fs = captured_fs + width_fs
    return [(latch, edge, -1048576, new, VDD), (latch, edge, captured_fs, new, VDD),
            (latch, edge, missed_fs, old, VDD), (latch, edge, 1048576, old, VDD)]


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
    rows = trials(8, "rise", -120000) + trials(3, "fall", -95000)
    run_folder(tmp_path, rows, [(8, "rise", 0.210), (3, "fall", 0.185), (8, "fall", 0.150)])
    assert latch_timing.main([str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["setup_ns"] == 0.120
    assert printed["hold_ns"] == -0.094999
    assert printed["clk_to_w_ns"] == 0.210
    assert printed["setup_ns_l03_fall"] == 0.095
    assert printed["hold_ns_l08_rise"] == -0.119999


def test_edges_are_printed_to_the_femtosecond(tmp_path, capsys):
    run_folder(tmp_path, trials(15, "fall", -4556) + trials(1, "rise", 84094))
    assert latch_timing.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["setup_ns = 0.004556", "hold_ns = 0.084095"]
    assert "setup_ns_l01_rise = -0.084094" in lines


@pytest.mark.parametrize("rise_fs, fall_fs", [(-120000, -95000), (-95000, -120000)])
def test_largest_setup_and_hold_in_either_order(tmp_path, rise_fs, fall_fs):
    path = write(tmp_path / "trials.txt", latch_timing.TRIALS_HEADER,
                 trials(8, "rise", rise_fs) + trials(8, "fall", fall_fs))
    result = latch_timing.Timing(latch_timing.boundaries(path), {(8, "rise"): 0.2})
    assert result.setup_ns == pytest.approx(0.120)
    assert result.hold_ns == pytest.approx(-0.094999)


@pytest.mark.parametrize("first, second", [(0.210, 0.185), (0.185, 0.210)])
def test_largest_delay_in_either_order(tmp_path, first, second):
    path = write(tmp_path / "delays.txt", latch_timing.DELAY_HEADER,
                 [(8, "rise", first), (8, "fall", second)])
    assert max(latch_timing.delays(path).values()) == pytest.approx(0.210)


@pytest.mark.parametrize("width_fs, closed", [(1, True), (2, False)])
def test_bracket_of_one_femtosecond(tmp_path, capsys, width_fs, closed):
    run_folder(tmp_path, trials(8, "rise", -3826, width_fs))
    if closed:
        assert latch_timing.main([str(tmp_path)]) == 0
    else:
        assert "-3826 fs and -3824 fs on line 4, 2 fs apart against 1 fs, so the bisection did " \
               "not close" in failure(tmp_path, capsys)


def test_bracket_width_is_a_parameter(tmp_path):
    path = write(tmp_path / "trials.txt", latch_timing.TRIALS_HEADER, trials(8, "rise", -100000, 1000))
    assert latch_timing.boundaries(path, 1000)[8, "rise"].captured_ns == pytest.approx(-0.1)
    with pytest.raises(latch_timing.SimulationError, match="did not close"):
        latch_timing.boundaries(path, 999)


def test_edge_that_never_shows_at_l_fails(tmp_path, capsys):
    rows = [(8, "fall", edge_fs, 1.7, VDD) for edge_fs in (-200000, -100000, 0)]
    assert "the t edge never shows at l" in failure(run_folder(tmp_path, rows), capsys)


def test_bisection_that_does_not_bracket_fails(tmp_path, capsys):
    rows = [(8, "rise", edge_fs, 1.7, VDD) for edge_fs in (-200000, -100000, 0)]
    assert "does not bracket the boundary" in failure(run_folder(tmp_path, rows), capsys)


def test_capture_after_a_miss_fails(tmp_path, capsys):
    rows = trials(8, "rise", -100000) + [(8, "rise", 50000, 1.7, VDD)]
    error = failure(run_folder(tmp_path, rows), capsys)
    assert "latch_trials.txt:6" in error
    assert "not monotonic in the edge time" in error


def test_level_at_half_the_supply_is_undecided(tmp_path, capsys):
    rows = trials(8, "rise", -100000) + [(8, "rise", -300000, VDD / 2, VDD)]
    assert "latch_trials.txt:6: l(8) at 0.9 V sits at half the supply" in failure(
        run_folder(tmp_path, rows), capsys)


# ngspice's echo gives six digits, so an edge of a million femtoseconds or more arrives rounded
# unless the deck writes it out in full.
@pytest.mark.parametrize("line, says", [
    ("8 rise -1.04858E+06 1.7 1.8", "edge_fs '-1.04858E+06' is not a whole number"),
    ("8 rise -3826.5 1.7 1.8", "edge_fs '-3826.5' is not a whole number"),
    ("8 rise 10000001 0.1 1.8", "edge_fs 10000001 is outside -10000000 to 10000000"),
    ("8 rise -3826 1.7x 1.8", "l_v '1.7x' is not a number"),
    ("8 rise -3826 nan 1.8", "l_v 'nan' is not a finite number"),
    ("8 rise -3826 1.7", "4 values for 5 columns"),
    ("8 up -3826 1.7 1.8", "edge 'up' is not one of rise, fall"),
])
def test_garbled_line_fails(tmp_path, capsys, line, says):
    path = run_folder(tmp_path, trials(8, "rise", -100000)) / latch_timing.TRIALS_FILE
    path.write_text(path.read_text() + line + "\n")
    assert f"latch_trials.txt:6: {says}" in failure(tmp_path, capsys)


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("latch edge edge_ns l_v vdd_v\n", "is not 'latch edge edge_fs l_v vdd_v'"),
])
def test_empty_or_wrong_header_fails(tmp_path, capsys, text, says):
    run_folder(tmp_path, trials(8, "rise", -100000))
    (tmp_path / latch_timing.TRIALS_FILE).write_text(text)
    assert says in failure(tmp_path, capsys)


def test_word_line_before_the_clock_fails(tmp_path, capsys):
    run_folder(tmp_path, trials(8, "rise", -100000), [(8, "rise", 0.2), (8, "fall", 0.0)])
    error = failure(tmp_path, capsys)
    assert "clk_to_w.txt:3" in error
    assert "w moved before the clock" in error


@pytest.mark.parametrize("name", [latch_timing.TRIALS_FILE, latch_timing.DELAY_FILE])
def test_missing_file_fails(tmp_path, capsys, name):
    run_folder(tmp_path, trials(8, "rise", -100000))
    (tmp_path / name).unlink()
    assert f"{name}: no such file" in failure(tmp_path, capsys)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_timing.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
