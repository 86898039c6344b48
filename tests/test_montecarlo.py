import pytest

from addunit import montecarlo

CORNER = "tt_1v80_27"
PNG = b"\x89PNG\r\n\x1a\n"


def post_log(dnl, inl=0.2, lsb_mv=13.7, within=None):
    if within is None:
        within = 1 if dnl <= 0.9 else 0
    return (f"lsb_mv = {lsb_mv}\n"
            f"dnl_max_lsb = {dnl}\n"
            f"inl_max_lsb = {inl}\n"
            f"dnl_within_0p9 = {within}\n")


def write_runs(root, dnl, inl=None):
    """A runs folder with the nominal run and one sample per DNL value, seeds from 1."""
    runs = root / "runs"
    (runs / CORNER).mkdir(parents=True)
    (runs / CORNER / "post.log").write_text(post_log(0.1))
    inl = inl or [0.2] * len(dnl)
    for seed, (dnl_value, inl_value) in enumerate(zip(dnl, inl), start=1):
        folder = runs / f"{CORNER}_sample_{seed}"
        folder.mkdir()
        (folder / "post.log").write_text(post_log(dnl_value, inl_value))
    return runs


def run(runs, count, capsys):
    code = montecarlo.main([str(runs), str(runs.parent / "out"), "--samples", str(count)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, printed, captured.err


# FIGURES

@pytest.mark.parametrize("dnl, share", [(0.9, "1.0000"), (0.900001, "0.5000")])
def test_pass_bound(tmp_path, capsys, dnl, share):
    runs = write_runs(tmp_path, [0.3, dnl])
    code, printed, _ = run(runs, 2, capsys)
    assert code == 0
    assert printed["within_0p9_share"] == share
    report = (tmp_path / "out" / "mc_report.md").read_text()
    if dnl > 0.9:
        assert "Sample 2 is over 0.9 LSB." in report
    else:
        assert "No sample is over 0.9 LSB." in report


def test_flag_of_a_value_rounded_onto_the_bound_is_kept(tmp_path, capsys):
    # a largest |DNL| of 0.9000004 LSB is printed as 0.90000 with the flag 0
    runs = write_runs(tmp_path, [0.3, 0.4])
    (runs / f"{CORNER}_sample_2" / "post.log").write_text(post_log("0.90000", within=0))
    code, printed, _ = run(runs, 2, capsys)
    assert code == 0
    assert printed["within_0p9_share"] == "0.5000"


@pytest.mark.parametrize("dnl, seed", [([0.7, 0.2, 0.4], 1), ([0.2, 0.4, 0.7], 3)])
def test_worst_sample_in_either_place(tmp_path, capsys, dnl, seed):
    runs = write_runs(tmp_path, dnl, inl=list(reversed(dnl)))
    code, printed, _ = run(runs, 3, capsys)
    assert code == 0
    assert printed["dnl_worst_lsb"] == "0.70000"
    results = montecarlo.summary(montecarlo.read_runs(runs, CORNER, 3))
    assert results["dnl"].worst_seed == seed
    assert results["inl"].worst_seed == 4 - seed


def test_percentiles_by_hand(tmp_path, capsys):
    # sorted 0.1 0.2 0.3 0.4 0.5; the linear rank of percentile p is p / 100 * 4, so
    # p50 -> rank 2 = 0.3, p90 -> 3.6 = 0.46, p95 -> 3.8 = 0.48, p99 -> 3.96 = 0.496
    runs = write_runs(tmp_path, [0.1, 0.5, 0.2, 0.4, 0.3])
    code, printed, _ = run(runs, 5, capsys)
    assert code == 0
    results = montecarlo.summary(montecarlo.read_runs(runs, CORNER, 5))
    assert results["dnl"].percentiles == pytest.approx({50: 0.3, 90: 0.46, 95: 0.48, 99: 0.496})
    assert printed["samples"] == "5"
    assert printed["dnl_p50_lsb"] == "0.30000"
    assert printed["dnl_p95_lsb"] == "0.48000"


def test_histogram_is_png(tmp_path, capsys):
    runs = write_runs(tmp_path, [0.3, 0.45, 0.95])
    code, _, _ = run(runs, 3, capsys)
    assert code == 0
    assert (tmp_path / "out" / "dnl_histogram.png").read_bytes().startswith(PNG)


# BAD RUNS

def remove_folder(runs):
    folder = runs / f"{CORNER}_sample_2"
    (folder / "post.log").unlink()
    folder.rmdir()


def remove_log(runs):
    (runs / f"{CORNER}_sample_2" / "post.log").unlink()


def garble(runs):
    (runs / f"{CORNER}_sample_2" / "post.log").write_text(post_log("0.4x", within=1))


def drop_figure(runs):
    (runs / f"{CORNER}_sample_2" / "post.log").write_text("error: t7 does not rise\n")


def disagree(runs):
    (runs / f"{CORNER}_sample_2" / "post.log").write_text(post_log(0.95, within=1))


@pytest.mark.parametrize("damage, message", [
    (remove_folder, "sample 2: no folder"),
    (remove_log, "sample 2: no post.log"),
    (garble, "'dnl_max_lsb = 0.4x' is not a number"),
    (drop_figure, "no figure lsb_mv, dnl_max_lsb, inl_max_lsb, dnl_within_0p9"),
    (disagree, "dnl_within_0p9 = 1 disagrees with dnl_max_lsb = 0.95"),
])
def test_bad_sample_fails(tmp_path, capsys, damage, message):
    runs = write_runs(tmp_path, [0.3, 0.4, 0.5])
    damage(runs)
    code, _, err = run(runs, 3, capsys)
    assert code == 1
    assert err.startswith("error: sample 2")
    assert message in err
    assert not (tmp_path / "out" / "mc_report.md").exists()


@pytest.mark.parametrize("count, message", [
    (2, "more sample folders than --samples 2 in"),
    (4, "sample 4: no folder"),
    (0, "at least one sample is needed"),
])
def test_sample_count_mismatch_fails(tmp_path, capsys, count, message):
    runs = write_runs(tmp_path, [0.3, 0.4, 0.5])
    code, _, err = run(runs, count, capsys)
    assert code == 1
    assert err.startswith("error: ")
    assert message in err
