import math

import numpy as np
import pytest

from belcoil.waveform import MeasurementError, average, crossings, integral, last_cycles, read_table


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_columns(tmp_path):
    name = write(tmp_path / "run.dat", "time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = read_table(name, ["a", "b"])
    assert table["time"][-1] == pytest.approx(2e-9)
    assert list(table["b"]) == [2, 4, 6]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "absent.dat"), ["a"])


def test_table_missing_column_fails(tmp_path):
    name = write(tmp_path / "run.dat", "time a\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasurementError, match="no column b"):
        read_table(name, ["a", "b"])


def test_table_garbled_value_fails(tmp_path):
    name = write(tmp_path / "run.dat", "time a\n0 1\n1 x2\n2 3\n")
    with pytest.raises(MeasurementError):
        read_table(name, ["a"])


def test_table_short_row_fails(tmp_path):
    name = write(tmp_path / "run.dat", "time a b\n0 1 2\n1 2\n2 3 4\n")
    with pytest.raises(MeasurementError):
        read_table(name, ["a"])


def test_table_backward_time_fails(tmp_path):
    name = write(tmp_path / "run.dat", "time a\n0 1\n2 2\n1 3\n")
    with pytest.raises(MeasurementError, match="backwards"):
        read_table(name, ["a"])


def test_table_nan_fails(tmp_path):
    name = write(tmp_path / "run.dat", "time a\n0 1\n1 nan\n2 3\n")
    with pytest.raises(MeasurementError):
        read_table(name, ["a"])


def test_integral_of_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 2.0])
    assert integral(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert average(time, values, 0.0, 2.0) == pytest.approx(1.0)


def test_integral_outside_data_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        integral(time, time, -1.0, 1.0)


def test_crossings_direction_and_time():
    time = np.linspace(0, 1e-6, 10001)
    values = np.sin(2 * math.pi * 1e6 * time)
    rises = crossings(time, values, 0.5, "rise")
    falls = crossings(time, values, 0.5, "fall")
    assert rises == pytest.approx([1e-6 / 12], abs=1e-11)
    assert falls == pytest.approx([5e-6 / 12], abs=1e-11)


def test_crossings_bad_direction():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


def test_last_cycles_window():
    time = np.linspace(0, 2e-6, 101)
    start, stop = last_cycles(time, 10e6, 10)
    assert stop == pytest.approx(2e-6)
    assert start == pytest.approx(1e-6)
    with pytest.raises(MeasurementError):
        last_cycles(time, 1e6, 10)


def test_banded_crossings_ignore_ringing():
    time = np.linspace(0, 2e-6, 200001)
    values = np.sin(2 * math.pi * 1e6 * time) + 0.05 * np.sin(2 * math.pi * 50e6 * time)
    plain = crossings(time, values, 0.0, "rise")
    banded = crossings(time, values, 0.0, "rise", band=0.2)
    assert len(plain) > 2
    assert len(banded) == 1
    assert banded[0] == pytest.approx(1e-6, abs=10e-9)
    falling = crossings(time, values, 0.0, "fall", band=0.2)
    assert len(falling) == 2
    assert falling[0] == pytest.approx(0.5e-6, abs=10e-9)
