import pytest

from vicrep import plots


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return str(path)


def test_table_by_name(tmp_path):
    table = plots.read_table(write(tmp_path, " time v(a) v(B)\n 0 0 1\n 1e-9 1.8 0.5\n"))
    assert table == {"time": [0.0, 1e-9], "v(a)": [0.0, 1.8], "v(b)": [1.0, 0.5]}


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 0\n 1 x\n", " time v(a)\n 0 0\n 1\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_table(str(tmp_path / "none.txt"))


def test_crossing_interpolates_each_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert plots.crossing(times, values, 0.9, True) == pytest.approx(1.5)
    assert plots.crossing(times, values, 0.9, False) == pytest.approx(3.5)
    # a rising edge searched after the first is not the first again
    with pytest.raises(plots.PlotError):
        plots.crossing(times, values, 0.9, True, after=1.5)


def test_crossing_at_a_lower_level_comes_earlier():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert plots.crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert plots.crossing(times, values, 1.5, True) == pytest.approx(1.5)
