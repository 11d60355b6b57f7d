import numpy as np
import pytest

from measure.waveform import MeasureError, crossings, read_table


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    table = read_table(path, ["v(a)", "v(b)"])
    assert np.allclose(table["time"], [0, 1e-12])
    assert np.allclose(table["v(b)"], [2, 4])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(str(tmp_path / "absent.txt"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="header"):
        read_table(write(tmp_path, " 0 1\n 1 2\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="fields"):
        read_table(write(tmp_path, " time v(a)\n 0 1\n 1\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        read_table(write(tmp_path, " time v(a)\n 0 1\n 1 x7\n"))


def test_absent_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector"):
        read_table(write(tmp_path, " time v(a)\n 0 1\n"), ["v(c)"])


def test_crossings_of_a_known_ramp():
    time = np.arange(0.0, 10.0)
    signal = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3], dtype=float)
    assert np.allclose(crossings(time, signal, 1.5), [1.5, 7.5])
    assert np.allclose(crossings(time, signal, 1.5, rising=False), [4.5])


def test_crossings_tell_the_edges_apart():
    time = np.arange(0.0, 4.0)
    rising = crossings(time, np.array([0.0, 1.0, 0.0, 0.0]), 0.25)
    falling = crossings(time, np.array([0.0, 1.0, 0.0, 0.0]), 0.25, rising=False)
    assert np.allclose(rising, [0.25])
    assert np.allclose(falling, [1.75])
