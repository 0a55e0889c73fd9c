# Waveform measures

import numpy as np
import pytest

from mentank.measure.waveform import (MeasureError, crossings, cycle_frequency, envelope, final_value,
                                      first_crossing, read_table, settle_time, value_at)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "t.txt", ["time", "a", "b"], np.column_stack([time, time * 2, -time]))
    found_time, columns = read_table(tmp_path / "t.txt", ["b", "a"])
    assert np.allclose(found_time, time)
    assert np.allclose(columns["a"], 2 * time)
    assert np.allclose(columns["b"], -time)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.txt", ["a"])


def test_read_table_garbled(tmp_path):
    (tmp_path / "t.txt").write_text("time a\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(tmp_path / "t.txt", ["a"])


def test_read_table_missing_column(tmp_path):
    write_table(tmp_path / "t.txt", ["time", "a"], [[0, 1], [1, 2], [2, 3]])
    with pytest.raises(MeasureError, match="no column b"):
        read_table(tmp_path / "t.txt", ["a", "b"])


def test_read_table_short_row(tmp_path):
    (tmp_path / "t.txt").write_text("time a\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "t.txt", ["a"])


def test_crossings_rising_and_falling_differ():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 2 * time)
    rising = crossings(time, value, 0.5, rising=True)
    falling = crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (4 * np.pi), abs=1e-4)
    assert falling[0] == pytest.approx((np.pi - np.arcsin(0.5)) / (4 * np.pi), abs=1e-4)


def test_first_crossing_needs_an_edge():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="does not rise"):
        first_crossing(time, np.zeros(11), 0.5)


def test_envelope_and_frequency_of_a_known_sine():
    time = np.arange(0, 20e-9, 2e-12)
    value = 0.3 * np.sin(2 * np.pi * 2.4e9 * time + 0.1)
    _, peaks = envelope(time, value)
    assert np.median(peaks) == pytest.approx(0.3, rel=2e-3)
    _, frequency = cycle_frequency(time, value)
    assert np.median(frequency) == pytest.approx(2.4e9, rel=1e-4)


def test_settle_time_of_a_step():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 4, 0.5, 1.0)
    assert settle_time(time, value, 1.0, 0.1) == pytest.approx(4.0)


def test_settle_time_fails_outside_at_end():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.where(time < 9.95, 1.0, 2.0), 1.0, 0.1)


def test_final_value_and_value_at():
    time = np.linspace(0, 10, 101)
    assert final_value(time, time, 1.0) == pytest.approx(9.5)
    assert value_at(time, 2 * time, 2.5) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        value_at(time, time, 11)
