import numpy
import pytest

from addunit.checks import linearity

VDD = 1.8
LSB = 0.01


def series(steps, start=0.65):
    """Transition levels from steps given in LSB."""
    levels = [start]
    for step in steps:
        levels.append(levels[-1] + step * LSB)
    return levels


def even():
    return [1.0] * 14


# DEFINITIONS

def test_even_series_is_linear():
    result = linearity.linearity(series(even()))
    assert result.lsb == pytest.approx(LSB)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)
    assert result.inl_max == pytest.approx(0, abs=1e-9)
    assert result.dnl_within == 1


def test_hand_calculation():
    # steps 1.2, 0.8, then 1.0: T1..T3 = 0.650, 0.662, 0.670 and T15 = 0.790, so the LSB is
    # 0.140 / 14 = 10 mV, DNL(1) = +0.2, DNL(2) = -0.2 and INL(2) = +0.2
    result = linearity.linearity(series([1.2, 0.8] + [1.0] * 12))
    assert result.lsb == pytest.approx(0.010)
    assert result.dnl[:3] == pytest.approx([0.2, -0.2, 0.0])
    assert result.inl[:3] == pytest.approx([0.0, 0.2, 0.0])
    assert result.dnl_max == pytest.approx(0.2)
    assert result.inl_max == pytest.approx(0.2)


@pytest.mark.parametrize("wide, within", [(1.9, 1), (1.899999, 1), (1.900001, 0)])
def test_dnl_of_exactly_0p9_is_within(wide, within):
    steps = [wide, 2.0 - wide] + [1.0] * 12
    result = linearity.linearity(series(steps))
    assert result.dnl_within == within


@pytest.mark.parametrize("steps, dnl, inl", [
    ([1.3, 0.6, 1.1] + [1.0] * 11, 0.4, 0.3),
    ([1.1, 0.6, 1.3] + [1.0] * 11, 0.4, 0.3),
    ([0.7, 1.4, 0.9] + [1.0] * 11, 0.4, 0.3),
    ([0.9, 1.4, 0.7] + [1.0] * 11, 0.4, 0.3),
    ([1.2, 0.5, 1.1, 1.2] + [1.0] * 10, 0.5, 0.3),     # INL +0.2 then -0.3
    ([1.2, 1.1, 0.5, 1.2] + [1.0] * 10, 0.5, 0.3),     # INL +0.3 then -0.2
])
def test_largest_magnitude_is_reported_in_either_order(steps, dnl, inl):
    result = linearity.linearity(series(steps))
    assert result.dnl_max == pytest.approx(dnl)
    assert result.inl_max == pytest.approx(inl)


def test_out_of_order_thresholds_fail():
    levels = series(even())
    levels[6], levels[7] = levels[7], levels[6]
    result = linearity.linearity(levels)
    assert min(result.dnl) < -1
    assert result.dnl_max > 0.5
    assert result.dnl_within == 0


@pytest.mark.parametrize("levels, says", [
    ([0.7, 0.7, 0.7], "not above the first"),
    ([0.8, 0.75, 0.7], "not above the first"),
    ([0.7, 0.8], "at least 3"),
    ([0.7, float("nan"), 0.8], "not a number"),
])
def test_degenerate_levels_fail(levels, says):
    with pytest.raises(ValueError, match=says):
        linearity.linearity(levels)


# RUN FOLDERS

def transfer(vin, level):
    """A steep transfer through VDD/2 at level, linear over 0.2 mV."""
    return numpy.clip((vin - level) / 0.0002 + 0.5, 0, 1) * VDD


def write_table(path, vin, columns):
    names = ["v-sweep", "v(vdd)"] + list(columns)
    lines = [" ".join(names)]
    for index, x in enumerate(vin):
        values = [x, VDD] + [columns[name][index] for name in columns]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


FULL_START = 0.63
FULL_STEP = 0.002


def run_folder(folder, levels, shift=None, step=0.0001, drop=None):
    """The files of one thresholds run as the bench writes them: a full-scale sweep in 2 mV steps,
    and for each transition the points inside the 2 mV step that holds it at 0.5 mV, and those
    inside the 0.5 mV step that holds it at step. shift moves a transition in its own two sweeps
    alone; drop names (k, index) of a point of the last sweep to leave out."""
    vin = numpy.arange(0, 101) * FULL_STEP + FULL_START
    write_table(folder / linearity.DATA_FILE, vin,
                {f"v(t{k})": transfer(vin, level) for k, level in enumerate(levels, start=1)})
    for k, level in enumerate(levels, start=1):
        centre = level + (shift or {}).get(k, 0.0)
        # the last point below the crossing, as the bench finds it by counting points below
        low = FULL_START + (numpy.ceil((centre - FULL_START) / FULL_STEP - 1e-6) - 1) * FULL_STEP
        coarse = low + numpy.arange(1, 4) * 0.0005
        write_table(folder / linearity.STEP_FILE.format(k=k), coarse,
                    {f"v(t{k})": transfer(coarse, centre)})
        low = low + (numpy.ceil((centre - low) / 0.0005 - 1e-6) - 1) * 0.0005
        fine = low + numpy.arange(1, int(round(0.0005 / step))) * step
        if drop and drop[0] == k:
            fine = numpy.delete(fine, drop[1])
        write_table(folder / linearity.WINDOW_FILE.format(k=k), fine,
                    {f"v(t{k})": transfer(fine, centre)})
    return folder


def test_levels_are_read_from_the_fine_sweeps(tmp_path, capsys):
    levels = series([1.2, 0.8] + [1.0] * 12)
    assert linearity.main([str(run_folder(tmp_path, levels))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [float(printed[f"t{k:02d}"]) for k in range(1, 16)] == pytest.approx(levels, abs=1e-7)
    assert float(printed["lsb_mv"]) == pytest.approx(10.0, abs=1e-4)
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert printed["dnl_within_0p9"] == "1"


def test_signoff_dir_is_the_default_folder(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, series(even()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    assert "dnl_within_0p9 = 1" in capsys.readouterr().out


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    run_folder(tmp_path, series(even()))
    (tmp_path / linearity.WINDOW_FILE.format(k=9)).unlink()
    assert linearity.main([str(tmp_path)]) == 1
    assert "thresholds_t9.txt: ngspice wrote no data" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    run_folder(tmp_path, series(even()))
    path = tmp_path / linearity.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert linearity.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_transition_that_never_crosses_fails(tmp_path, capsys):
    levels = series(even())
    levels[3] = 0.95        # past the end of the full-scale sweep
    run_folder(tmp_path, levels)
    assert linearity.main([str(tmp_path)]) == 1
    assert "v(t4) does not rise through 0.9000 V" in capsys.readouterr().err


def test_fine_sweeps_that_never_cross_fail(tmp_path, capsys):
    # t4 rises in the full-scale sweep, but its own sweeps stay below half the supply, so only
    # the 0.5 mV between the last of them and the step's upper end holds the crossing
    levels = series(even())
    run_folder(tmp_path, levels, shift={4: 0.0013})
    for name in (linearity.STEP_FILE, linearity.WINDOW_FILE):
        path = tmp_path / name.format(k=4)
        lines = path.read_text().splitlines()
        rows = [line.split() for line in lines[1:]]
        path.write_text("\n".join([lines[0]] + [" ".join(row[:2] + ["0"]) for row in rows]) + "\n")
    assert linearity.main([str(tmp_path)]) == 1
    assert "crossing of t4 lie 0.5000 mV apart" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    levels = series(even())
    run_folder(tmp_path, levels)
    vin = numpy.arange(-15, 16) * 0.0001 + levels[4]
    write_table(tmp_path / linearity.WINDOW_FILE.format(k=5), vin, {"v(t6)": transfer(vin, levels[4])})
    assert linearity.main([str(tmp_path)]) == 1
    assert "no column v(t5)" in capsys.readouterr().err


@pytest.mark.parametrize("shift, passes", [(0.00175, True), (0.00225, False)])
def test_fine_sweep_off_the_full_scale_sweep_fails(tmp_path, capsys, shift, passes):
    # t11 rises 1.75 mV or 2.25 mV past its level in the full-scale sweep; only the second is
    # more than one 2 mV step from it
    run_folder(tmp_path, series(even()), shift={11: shift})
    assert linearity.main([str(tmp_path)]) == (0 if passes else 1)
    assert ("t11 crosses at" in capsys.readouterr().err) != passes


@pytest.mark.parametrize("step, passes", [(0.0001, True), (0.000101, False)])
def test_points_around_the_crossing_wider_than_0p1_mv_fail(tmp_path, capsys, step, passes):
    # the crossing 0.15 mV into its 0.5 mV step, between the first two points of the last sweep
    levels = [level - level % 0.0005 + 0.00015 for level in series(even())]
    run_folder(tmp_path, levels, step=step)
    assert linearity.main([str(tmp_path)]) == (0 if passes else 1)
    assert ("lie 0.1010 mV apart, more than 0.1 mV" in capsys.readouterr().err) != passes


@pytest.mark.parametrize("offset, passes", [(0.00015, True), (0.00025, False)])
def test_missing_point_next_to_the_crossing_fails(tmp_path, capsys, offset, passes):
    # the last sweep of t6 lacks its third point, 0.3 mV into the step; a crossing 0.15 mV in
    # lies between its first two points, one 0.25 mV in between the second and the fourth
    levels = [level - level % 0.0005 + offset for level in series(even())]
    run_folder(tmp_path, levels, drop=(6, 2))
    assert linearity.main([str(tmp_path)]) == (0 if passes else 1)
    assert ("crossing of t6 lie 0.2000 mV apart" in capsys.readouterr().err) != passes


def test_missing_step_file_fails(tmp_path, capsys):
    run_folder(tmp_path, series(even()))
    (tmp_path / linearity.STEP_FILE.format(k=3)).unlink()
    assert linearity.main([str(tmp_path)]) == 1
    assert "thresholds_s3.txt: ngspice wrote no data" in capsys.readouterr().err


@pytest.mark.parametrize("position", [0.0001, 0.00035, 0.00065, 0.00185])
def test_crossing_anywhere_in_its_2_mv_step_reads_back(tmp_path, capsys, position):
    levels = [level - (level - FULL_START) % FULL_STEP + position for level in series(even())]
    assert linearity.main([str(run_folder(tmp_path, levels))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [float(printed[f"t{k:02d}"]) for k in range(1, 16)] == pytest.approx(levels, abs=1e-7)
