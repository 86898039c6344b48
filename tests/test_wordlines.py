import re

import pytest

from addunit.checks import latch_timing, wordlines

VDD = 1.8


def levels(high):
    return [VDD if k in high else 0.0 for k in range(1, 16)]


def grid(groups):
    """Clean samples: count k before the boundary, count k-1 after it."""
    rows = []
    for latch, edge in groups:
        for offset in wordlines.OFFSETS_FS:
            high = {latch} if offset <= 0 else wordlines.valid_sets(latch)[0]
            rows += [[latch, edge, offset, instant, VDD] + levels(high)
                     for instant in wordlines.INSTANTS]
    return rows


def bisection(groups, captured_fs=-87654, width_fs=1):
    rows = []
    for latch, edge in groups:
        new, old = (1.7, 0.1) if edge == "rise" else (0.1, 1.7)
        rows += [(latch, edge, -1048576, new, VDD), (latch, edge, 1048576, old, VDD),
                 (latch, edge, captured_fs, new, VDD), (latch, edge, captured_fs + width_fs, old, VDD)]
    return rows


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, rows, trial_rows):
    write(folder / wordlines.LEVELS_FILE, wordlines.LEVELS_HEADER, rows)
    write(folder / latch_timing.TRIALS_FILE, latch_timing.TRIALS_HEADER, trial_rows)
    return folder


def failure(folder, capsys):
    assert wordlines.main([str(folder)]) == 1
    return capsys.readouterr().err


def test_hand_calculation(tmp_path, capsys):
    rows = grid([(8, "rise")])
    rows[7][5 + 6] = 1.0
    run_folder(tmp_path, rows, bisection([(8, "rise")]))
    assert wordlines.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if not line.startswith("# ")]
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+", line) for line in figures)
    assert figures == ["wordline_errors = 1", "wordline_instants = 22",
                       "boundary_ns_l08_rise = -0.087654000"]
    assert lines[3:] == ["# latch 8 rise offset -10 fs clk_fall: w7 at 1.000 V between 0.360 "
                         "and 1.440 V"]


@pytest.mark.parametrize("line, level, wrong", [
    (8, 0.8 * VDD + 1e-6, False),
    (8, 0.8 * VDD - 1e-6, True),
    (9, 0.2 * VDD - 1e-6, False),
    (9, 0.2 * VDD + 1e-6, True),
])
def test_band_edges(line, level, wrong):
    values = levels({8})
    values[line - 1] = level
    text = wordlines.fault(wordlines.Sample(8, "rise", 0, "evaluate", VDD, values))
    assert (text is not None) == wrong


@pytest.mark.parametrize("latch, high, wrong", [
    (8, {7}, False),
    (8, {8}, False),
    (8, set(), True),
    (1, set(), False),
    (1, {1}, False),
    (8, {7, 8}, True),
])
def test_word_line_sets(latch, high, wrong):
    text = wordlines.fault(wordlines.Sample(latch, "fall", 1, "clk_fall", VDD, levels(high)))
    assert (text is not None) == wrong
    if wrong:
        assert f"expected w{latch - 1} or w{latch}" in text


def test_missing_run_fails(tmp_path, capsys):
    rows = grid([(8, "rise"), (3, "fall")])
    del rows[-3]
    error = failure(run_folder(tmp_path, rows, bisection([(8, "rise"), (3, "fall")])), capsys)
    assert "latch 3 fall has no run for 1000 fs at clk_fall" in error


def test_repeated_run_fails(tmp_path, capsys):
    rows = grid([(8, "rise")])
    rows.append(list(rows[4]))
    error = failure(run_folder(tmp_path, rows, bisection([(8, "rise")])), capsys)
    assert "wordline_levels.txt:24: latch 8 rise offset -100 fs at evaluate repeats line 6" in error


@pytest.mark.parametrize("trial_groups, levels_groups, alone", [
    ([(8, "rise"), (8, "fall")], [(8, "rise")], "latch_trials.txt has latch 8 fall alone"),
    ([(8, "rise")], [(8, "rise"), (15, "fall")], "wordline_levels.txt has latch 15 fall alone"),
])
def test_groups_of_the_two_files_must_agree(tmp_path, capsys, trial_groups, levels_groups, alone):
    run_folder(tmp_path, grid(levels_groups), bisection(trial_groups))
    error = failure(tmp_path, capsys)
    assert "groups of the two files differ" in error
    assert alone in error


@pytest.mark.parametrize("width_fs, closed", [(1, True), (2, False)])
def test_bisection_closes_to_one_femtosecond(tmp_path, capsys, width_fs, closed):
    run_folder(tmp_path, grid([(8, "rise")]), bisection([(8, "rise")], width_fs=width_fs))
    if closed:
        assert wordlines.main([str(tmp_path)]) == 0
    else:
        assert "latch_trials.txt:4: latch 8 rise is bracketed by -87654 fs and -87652 fs" in failure(
            tmp_path, capsys)


@pytest.mark.parametrize("field, value, says", [
    (2, "5", "offset 5 fs is not on the grid"),
    (3, "settle", "instant 'settle' is not one of evaluate, clk_fall"),
    (12, "0.1V", "w8 '0.1V' is not a number"),
    (12, "", "19 values for 20 columns"),
])
def test_garbled_line_fails(tmp_path, capsys, field, value, says):
    rows = grid([(8, "rise")])
    rows[4][field] = value
    error = failure(run_folder(tmp_path, rows, bisection([(8, "rise")])), capsys)
    assert f"wordline_levels.txt:6: {says}" in error


def test_garbled_trials_file_fails(tmp_path, capsys):
    run_folder(tmp_path, grid([(8, "rise")]), bisection([(8, "rise")]))
    path = tmp_path / latch_timing.TRIALS_FILE
    path.write_text(path.read_text().replace("-87654", "-8.76540E+04"))
    assert "latch_trials.txt:4: edge_fs '-8.76540E+04' is not a whole number" in failure(
        tmp_path, capsys)


@pytest.mark.parametrize("name", [wordlines.LEVELS_FILE, latch_timing.TRIALS_FILE])
def test_missing_file_fails(tmp_path, capsys, name):
    run_folder(tmp_path, grid([(8, "rise")]), bisection([(8, "rise")]))
    (tmp_path / name).unlink()
    assert f"{name}: no such file" in failure(tmp_path, capsys)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wordlines.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
