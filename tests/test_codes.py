import numpy
import pytest

from addunit.checks import codes
from addunit.checks.gray_code import TABLE_2

VDD = 1.8
STEP = 0.01             # ns
FIRST = 2.0             # rising edge 0, ns
PERIOD = 10.0
HIGH = 5.0
EDGES = 18
END = FIRST + (EDGES - 1) * PERIOD + 8.0
CK_DELAY = 0.2
T_CQ = 0.3
GAP = 0.4


def rise(n):
    return FIRST + n * PERIOD


def fall(n):
    return rise(n) + HIGH


def trace(points, time):
    x, y = zip(*points)
    return numpy.interp(time, x, y)


def waveforms(words=None, delays=None, gaps=None, settling=None):
    """Columns of a run of counts 0 to 15, times in ns. Every count gives its Table 2 word, d
    enters 10% of its new rail T_CQ after falling edge n and the discharged bit lines pass 10% of
    the supply GAP after the flip-flops' edge, unless words, delays or gaps give another for a
    count. settling replaces the ramp of d(j) at count n, keyed (n, j), by points of (ns after
    falling edge n, fraction of the swing)."""
    words = {n: (words or {}).get(n, TABLE_2[n]) for n in codes.COUNTS}
    time = numpy.round(numpy.arange(0, END + STEP / 2, STEP), 6)

    # CLOCKS
    clock = [(0, 0)]
    for n in range(EDGES):
        clock += [(rise(n) - 0.05, 0), (rise(n) + 0.05, VDD),
                  (fall(n) - 0.05, VDD), (fall(n) + 0.05, 0)]
    clock.append((END, 0))
    columns = {"time": time,
               "v(vdd)": numpy.full(len(time), VDD),
               "v(clk)": trace(clock, time),
               "v(xrom.ck)": trace([(t + CK_DELAY, v) for t, v in clock], time)}

    # BIT LINES
    for j in range(4):
        points = [(0, VDD)]
        for n in codes.COUNTS:
            if words[n][3 - j] == "1":
                recovered = fall(n) + CK_DELAY + (gaps or {}).get(n, GAP)
                points += [(rise(n) + 0.2, VDD), (rise(n) + 0.5, 0),
                           (recovered - 0.02, 0), (recovered + 0.18, VDD)]
        points.append((END, VDD))
        columns[f"v(xrom.bl{j})"] = trace(points, time)

    # OUTPUTS
    for j in range(4):
        level, points = 0.0, [(0, 0.0)]
        for n in codes.COUNTS:
            new = VDD * int(words[n][3 - j])
            if new == level:
                continue
            delay = (delays or {}).get(n, T_CQ)
            ramp = (settling or {}).get((n, j), [(delay - 0.09, 0), (delay + 0.01, 1)])
            points += [(fall(n) + t, level + (new - level) * fraction) for t, fraction in ramp]
            level = new
        points.append((END, level))
        columns[f"v(d{j})"] = trace(points, time)
    return columns


def write(folder, columns):
    names = list(columns)
    data = numpy.column_stack([columns[name] * (1e-9 if name == "time" else 1) for name in names])
    with open(folder / codes.DATA_FILE, "w") as file:
        file.write(" ".join(names) + "\n")
        numpy.savetxt(file, data, fmt="%.9e")
    return folder


def during(columns, start, end):
    return (columns["time"] >= start) & (columns["time"] <= end)


def printed(folder, capsys):
    assert codes.main([str(folder)]) == 0
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if not line.startswith("#")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}, out


def failure(folder, capsys):
    assert codes.main([str(folder)]) == 1
    return capsys.readouterr().err


# CORRECT RUN

def test_correct_run(tmp_path, capsys):
    figures, out = printed(write(tmp_path, waveforms()), capsys)
    assert figures == {"code_errors": 0,
                       "t_cq_ns": pytest.approx(T_CQ, abs=1e-6),
                       "precharge_gap_ns": pytest.approx(GAP, abs=1e-6)}
    assert "# t_cq d3: 0.3000 ns at falling edge 8" in out
    assert "# count" not in out


# CODES

def test_wrong_word_is_one_error(tmp_path, capsys):
    figures, out = printed(write(tmp_path, waveforms(words={6: "0100"})), capsys)
    assert figures["code_errors"] == 1
    assert "# count 6: read 0100, expected 0101\n" in out


@pytest.mark.parametrize("bit, fraction, errors", [
    (0, 0.41, 1), (0, 0.39, 0),       # d0 low at count 8
    (2, 0.59, 1), (2, 0.61, 0),       # d2 high at count 8
])
def test_level_near_mid_supply_is_undecided(tmp_path, capsys, bit, fraction, errors):
    columns = waveforms()
    columns[f"v(d{bit})"][during(columns, rise(9) - 0.5, rise(9) + 0.5)] = fraction * VDD
    figures, out = printed(write(tmp_path, columns), capsys)
    assert figures["code_errors"] == errors
    assert (f"# count 8: read 1100, expected 1100, d{bit} undecided" in out) == bool(errors)


@pytest.mark.parametrize("start, end, errors", [(-0.7, -0.5, 1), (-1.6, -1.2, 0)])
def test_glitch_before_capture_edge(tmp_path, capsys, start, end, errors):
    columns = waveforms()
    columns["v(d2)"][during(columns, rise(9) + start, rise(9) + end)] = 0.0
    figures, out = printed(write(tmp_path, columns), capsys)
    assert figures["code_errors"] == errors
    assert ("d2 crosses mid-supply" in out) == bool(errors)


# TIMING

@pytest.mark.parametrize("count, plateau, delay", [
    (9, 0.91, 0.2 + 0.1 * 0.90 / 0.91),            # d0 rises, in the band at the plateau
    (11, 0.89, 1.5 + 0.1 * 0.01 / 0.11),           # d0 falls, in the band only after it
])
def test_clock_to_q_is_entry_into_band(tmp_path, count, plateau, delay):
    ramp = [(0.2, 0), (0.3, plateau), (1.5, plateau), (1.6, 1)]
    write(tmp_path, waveforms(settling={(count, 0): ramp}))
    delays = codes.clock_to_q(codes.load(tmp_path / codes.DATA_FILE))
    assert delays[count, 0] * 1e9 == pytest.approx(delay, abs=1e-6)


@pytest.mark.parametrize("slow, close", [((3, 9), (4, 11)), ((9, 3), (11, 4))])
def test_largest_delay_and_smallest_gap_in_either_order(tmp_path, capsys, slow, close):
    columns = waveforms(delays={slow[0]: 0.7, slow[1]: 0.5}, gaps={close[0]: 0.25, close[1]: 0.35})
    figures, out = printed(write(tmp_path, columns), capsys)
    assert figures["t_cq_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["precharge_gap_ns"] == pytest.approx(0.25, abs=1e-6)
    assert f"# t_cq d0: 0.7000 ns at falling edge {slow[0]}" in out
    assert f"# smallest precharge gap at falling edge {close[0]}" in out


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    assert "codes.txt: ngspice wrote no data" in failure(tmp_path, capsys)


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path, waveforms()) / codes.DATA_FILE
    lines = path.read_text().splitlines()
    lines[99] = lines[99].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "codes.txt:100: not a number" in failure(tmp_path, capsys)


def without_bl2(columns):
    del columns["v(xrom.bl2)"]
    return columns


def before_edge_16(columns):
    keep = columns["time"] < rise(16) - 1
    return {name: values[keep] for name, values in columns.items()}


def bl1_stuck_at_count_4(columns):
    columns["v(xrom.bl1)"][during(columns, rise(4) + 0.5, rise(5) + 0.1)] = 0.0
    return columns


@pytest.mark.parametrize("columns, says", [
    (lambda: without_bl2(waveforms()), "no column v(xrom.bl2)"),
    (lambda: before_edge_16(waveforms()), "clk rises through 0.9000 V 16 times"),
    (lambda: bl1_stuck_at_count_4(waveforms()),
     "count 4: bl1 is discharged at the flip-flops' edge at 47.2000 ns and does not rise past "
     "0.180 V before rising edge 5"),
    (lambda: waveforms(words={n: "0000" for n in codes.COUNTS}), "no d bit changes"),
    (lambda: waveforms(settling={(9, 0): [(0.2, 0), (0.3, 0.89), (6.0, 0.89), (6.1, 1)]}),
     "count 9: d0 is at 1.602 V at rising edge 10, not within 0.180 V of 1.8 V"),
], ids=["missing column", "few edges", "bit line stuck", "no changes", "never settles"])
def test_broken_run_fails(tmp_path, capsys, columns, says):
    assert says in failure(write(tmp_path, columns()), capsys)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert codes.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
