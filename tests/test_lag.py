import pytest

from addunit.checks import lag


def crossings(bits=15, lags=None):
    """vin crosses T(k) at 10 ns plus k ns, t(k) follows 50 ps later unless lags says otherwise."""
    rows = []
    for bit in range(1, bits + 1):
        for edge in lag.EDGES:
            vin_ns = 10.0 + bit
            rows.append([bit, edge, vin_ns, vin_ns + (lags or {}).get((bit, edge), 0.050)])
    return rows


def write(folder, rows):
    lines = [" ".join(lag.HEADER)] + [" ".join(str(value) for value in row) for row in rows]
    (folder / lag.CROSSINGS_FILE).write_text("\n".join(lines) + "\n")
    return folder


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def failure(folder, capsys):
    assert lag.main([str(folder)]) == 1
    return capsys.readouterr().err


def test_hand_calculation(tmp_path, capsys):
    rows = crossings()
    rows[8] = [5, "rise", 12.400, 12.485]
    rows[23] = [12, "fall", 3.100, 3.170]
    assert lag.main([str(write(tmp_path, rows))]) == 0
    printed = figures(capsys)
    assert printed["lag_max_ns"] == pytest.approx(0.085)
    assert printed["lag_rise_max_ns"] == pytest.approx(0.085)
    assert printed["lag_fall_max_ns"] == pytest.approx(0.070)
    assert printed["lag_worst_bit"] == 5
    assert printed["lag_ns_t12_fall"] == pytest.approx(0.070)


@pytest.mark.parametrize("rise_ns, fall_ns, bit", [(0.090, 0.060, 4), (0.060, 0.090, 11)])
def test_largest_lag_in_either_order(tmp_path, rise_ns, fall_ns, bit):
    write(tmp_path, crossings(lags={(4, "rise"): rise_ns, (11, "fall"): fall_ns}))
    found = lag.lags(tmp_path / lag.CROSSINGS_FILE)
    largest = lag.worst(found)
    assert (largest.bit, largest.lag_ns) == (bit, pytest.approx(0.090))
    assert lag.worst(found, ("rise",)).lag_ns == pytest.approx(rise_ns)
    assert lag.worst(found, ("fall",)).lag_ns == pytest.approx(fall_ns)


def test_fewer_bits_for_another_deck(tmp_path, capsys):
    write(tmp_path, crossings(bits=4, lags={(3, "fall"): 0.120}))
    assert len(lag.lags(tmp_path / lag.CROSSINGS_FILE, 4)) == 8
    assert lag.main([str(tmp_path), "--bits", "4"]) == 0
    printed = figures(capsys)
    assert printed["lag_max_ns"] == pytest.approx(0.120)
    assert printed["lag_worst_bit"] == 3


@pytest.mark.parametrize("value", [0.0, -0.010])
def test_t_before_vin_fails(tmp_path, capsys, value):
    write(tmp_path, crossings(lags={(7, "rise"): value}))
    error = failure(tmp_path, capsys)
    assert "lag_crossings.txt:14" in error
    assert "t moved before vin reached the threshold" in error


def test_missing_bit_fails(tmp_path, capsys):
    rows = crossings()
    del rows[19]
    assert "no crossing for t10 fall" in failure(write(tmp_path, rows), capsys)


def test_repeated_bit_fails(tmp_path, capsys):
    rows = crossings()
    rows[19] = [10, "rise", 20.0, 20.05]
    assert "lag_crossings.txt:21: t10 rise repeats line 20" in failure(write(tmp_path, rows), capsys)


@pytest.mark.parametrize("row, says", [
    ([16, "rise", 26.0, 26.05], "bit 16 is outside 1 to 15"),
    ([7, "ramp", 17.0, 17.05], "edge 'ramp' is not one of rise, fall"),
    ([7, "rise", 17.0, "inf"], "t_ns 'inf' is not a finite number"),
    ([7, "rise", 17.0], "3 values for 4 columns"),
])
def test_garbled_line_fails(tmp_path, capsys, row, says):
    rows = crossings()
    rows[12] = row
    assert f"lag_crossings.txt:14: {says}" in failure(write(tmp_path, rows), capsys)


def test_wrong_header_fails(tmp_path, capsys):
    write(tmp_path, crossings())
    path = tmp_path / lag.CROSSINGS_FILE
    path.write_text(path.read_text().replace("vin_ns", "vin"))
    assert "lag_crossings.txt:1: header" in failure(tmp_path, capsys)


def test_missing_file_fails(tmp_path, capsys):
    assert "lag_crossings.txt: no such file" in failure(tmp_path, capsys)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lag.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
