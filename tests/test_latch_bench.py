import pytest

from addunit.checks import latch_bench, latch_timing, wordlines

VDD = 1.8


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder):
    """Latch 8 with a rising t8: boundary at -3826 fs, clean word lines at every offset."""
    trials = [(8, "rise", -1048576, 1.7, VDD), (8, "rise", 1048576, 0.1, VDD),
              (8, "rise", -3826, 1.7, VDD), (8, "rise", -3825, 0.1, VDD)]
    levels = []
    for offset in wordlines.OFFSETS_FS:
        high = 8 if offset <= 0 else 7
        levels += [[8, "rise", offset, instant, VDD] + [VDD if k == high else 0.0 for k in range(1, 16)]
                   for instant in wordlines.INSTANTS]
    write(folder / latch_timing.TRIALS_FILE, latch_timing.TRIALS_HEADER, trials)
    write(folder / latch_timing.DELAY_FILE, latch_timing.DELAY_HEADER, [(8, "rise", 0.55)])
    write(folder / wordlines.LEVELS_FILE, wordlines.LEVELS_HEADER, levels)
    return folder


def test_both_reports_from_one_folder(tmp_path, capsys):
    assert latch_bench.main([str(run_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_ns = 0.003826", "hold_ns = -0.003825", "clk_to_w_ns = 0.550000",
        "setup_ns_l08_rise = 0.003826", "hold_ns_l08_rise = -0.003825", "clk_to_w_ns_l08_rise = 0.550000",
        "wordline_errors = 0", "wordline_instants = 22", "boundary_ns_l08_rise = -0.003826000"]


@pytest.mark.parametrize("name", [latch_timing.TRIALS_FILE, latch_timing.DELAY_FILE, wordlines.LEVELS_FILE])
def test_a_missing_file_prints_no_figure(tmp_path, capsys, name):
    (run_folder(tmp_path) / name).unlink()
    assert latch_bench.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"{name}: no such file" in err
