import numpy
import pytest

from addunit.checks import supply
from addunit.spice import SimulationError

PERIOD = 640e-9
START = 20e-9


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    numpy.savetxt(path, rows, fmt="% .8e", header=" ".join(names), comments="")


def bench(folder, first, second, periods=1, stop=None, points=4001):
    """A record drawing `first` amperes over the first half of each input period and `second`
    over the second, with a short edge between them."""
    end = START + periods * PERIOD
    time = numpy.linspace(0, end + 10e-9, points)
    phase = numpy.mod(time - START, PERIOD)
    drawn = numpy.where(phase < PERIOD / 2, first, second)
    write(folder / "supply.txt", {"time": time, "i(vdd)": -drawn, "v(vin)": numpy.zeros_like(time)})
    write(folder / "supply_period.txt", {"start_time": numpy.array([START]),
                                         "stop_time": numpy.array([stop or end]),
                                         "input_period": numpy.array([PERIOD])})


def figure(folder):
    (line,) = supply.figures(folder, None)
    name, value = line.split(" = ")
    assert name == "idd_mean_ma"
    return float(value)


def test_steady_current(tmp_path):
    bench(tmp_path, 1.2e-3, 1.2e-3)
    assert figure(tmp_path) == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.9e-3, 1.5e-3), (1.5e-3, 0.9e-3)])
def test_unequal_halves_in_either_order(tmp_path, first, second):
    bench(tmp_path, first, second, points=96001)
    assert figure(tmp_path) == pytest.approx(1.2, abs=2e-3)


def test_two_input_periods(tmp_path):
    bench(tmp_path, 0.9e-3, 1.5e-3, periods=2, points=192001)
    assert figure(tmp_path) == pytest.approx(1.2, abs=2e-3)


def test_hand_worked_trapezoid():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    current = -numpy.array([1.0, 3.0, 3.0, 1.0])
    # from 0.5 to 2.5: 2 at 0.5, 3 to 2.5, 2 at 2.5, so (2.5 * 0.5 + 3 + 2.5 * 0.5) / 2 = 2.75
    assert supply.mean_current(time, current, 0.5, 2.5) == pytest.approx(2.75)


@pytest.mark.parametrize("stop", [START + PERIOD * 0.75, START + PERIOD + 2e-12])
def test_span_that_is_not_whole_periods_fails(tmp_path, stop):
    bench(tmp_path, 1e-3, 1e-3, stop=stop, periods=2)
    with pytest.raises(SimulationError, match="not a whole number of input periods"):
        figure(tmp_path)


def test_span_just_inside_whole_periods_passes(tmp_path):
    bench(tmp_path, 1e-3, 1e-3, stop=START + PERIOD + 0.5e-12)
    assert figure(tmp_path) == pytest.approx(1.0, abs=1e-6)


def test_record_shorter_than_the_span_fails(tmp_path):
    bench(tmp_path, 1e-3, 1e-3)
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(SimulationError, match="does not hold"):
        figure(tmp_path)


def test_missing_record_fails(tmp_path):
    bench(tmp_path, 1e-3, 1e-3)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(SimulationError, match="supply.txt: ngspice wrote no data"):
        figure(tmp_path)


def test_missing_period_file_fails(tmp_path):
    bench(tmp_path, 1e-3, 1e-3)
    (tmp_path / "supply_period.txt").unlink()
    with pytest.raises(SimulationError, match="supply_period.txt: ngspice wrote no data"):
        figure(tmp_path)


def test_garbled_line_fails(tmp_path):
    bench(tmp_path, 1e-3, 1e-3)
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="not a number"):
        figure(tmp_path)


def test_post_script_fails_on_a_missing_folder(tmp_path, capsys):
    assert supply.main([str(tmp_path / "nowhere")]) == 1
    assert "ngspice wrote no data" in capsys.readouterr().err
