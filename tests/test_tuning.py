# Tuning measurement tests

import math

import numpy as np
import pytest

from mentank.measure import tuning
from mentank.measure.waveform import MeasureError

STEP_S = 5e-12
LENGTH_S = 30e-9


def write_point(folder, code, millivolt, frequency, swing, decay_s=None):
    time = np.arange(0, LENGTH_S, STEP_S)
    amplitude = swing * np.ones_like(time)
    if decay_s is not None:
        amplitude = swing * np.exp(-time / decay_s)
    vdiff = amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    lines = ["time vdiff vcm"] + [f"{t:.6e} {v:.6e} 0.6" for t, v in zip(time, vdiff)]
    (folder / tuning.point_name(code, millivolt)).write_text("\n".join(lines) + "\n")


def plan(high_mhz=2600.0, step_mhz=40.0, span_mhz=60.0):
    """Frequency of each point: code 0 highest, each code one step lower."""
    table = {}
    for code in tuning.CODES:
        top = high_mhz - step_mhz * code
        for index, millivolt in enumerate(tuning.TUNE_MV):
            table[code, millivolt] = (top - span_mhz * index / 2) * 1e6
    return table


def write_plan(folder, table, swing=0.8, swings=None):
    for (code, millivolt), frequency in table.items():
        write_point(folder, code, millivolt, frequency, (swings or {}).get((code, millivolt), swing))


def test_known_sine(tmp_path):
    print("sine of 2.4 GHz and 0.7 V peak")
    write_point(tmp_path, 0, 200, 2.4e9, 0.7)
    time, columns = tuning.read_table(tmp_path / tuning.point_name(0, 200), ("vdiff",))
    frequency, swing = tuning.frequency_and_swing(time, columns["vdiff"])
    assert frequency == pytest.approx(2.4e9, rel=2e-4)
    assert swing == pytest.approx(0.7, rel=2e-3)


def test_whole_sweep(tmp_path):
    print("eight codes, 40 MHz steps, 60 MHz span")
    write_plan(tmp_path, plan(), swings={(5, 600): 0.45})
    found = tuning.figures(tmp_path)
    assert found["highest_mhz"] == pytest.approx(2600, abs=0.5)
    assert found["lowest_mhz"] == pytest.approx(2600 - 7 * 40 - 60, abs=0.5)
    assert found["overlap_mhz"] == pytest.approx(20, abs=0.5)
    assert found["swing_v"] == pytest.approx(0.45, rel=3e-3)
    assert found["code3_low_mhz"] == pytest.approx(2600 - 120 - 60, abs=0.5)
    assert found["code3_high_mhz"] == pytest.approx(2600 - 120, abs=0.5)


def test_gap_is_negative(tmp_path):
    print("60 MHz steps against a 40 MHz span leave 20 MHz gaps")
    write_plan(tmp_path, plan(step_mhz=60, span_mhz=40))
    assert tuning.figures(tmp_path)["overlap_mhz"] == pytest.approx(-20, abs=0.5)


@pytest.mark.parametrize("worst", [(0, 1), (6, 7)])
def test_overlap_worst_pair_in_either_place(worst):
    print(f"narrowest overlap between codes {worst}")
    ranges = [(2600e6 - 40e6 * code - 60e6, 2600e6 - 40e6 * code) for code in tuning.CODES]
    upper = worst[1]
    low, high = ranges[upper]
    ranges[upper] = (low - 15e6, high - 15e6)
    assert tuning.smallest_overlap(ranges) / 1e6 == pytest.approx(5)
    assert tuning.smallest_overlap(ranges[::-1]) / 1e6 == pytest.approx(5)


def test_swing_worst_in_either_place(tmp_path):
    for where in [(0, 200), (7, 1000)]:
        print(f"smallest swing at code {where[0]}, {where[1]} mV")
        write_plan(tmp_path, plan(), swings={where: 0.3, (3, 600): 0.5})
        assert tuning.figures(tmp_path)["swing_v"] == pytest.approx(0.3, rel=3e-3)


def test_half_frequency_caught(tmp_path):
    print("1.2 GHz must not read as 2.4 GHz")
    write_point(tmp_path, 0, 200, 1.2e9, 0.7)
    time, columns = tuning.read_table(tmp_path / tuning.point_name(0, 200), ("vdiff",))
    frequency, _ = tuning.frequency_and_swing(time, columns["vdiff"])
    assert frequency == pytest.approx(1.2e9, rel=2e-4)


def test_decaying_tank_fails(tmp_path):
    print("a ringing tank that decays is no oscillation")
    write_point(tmp_path, 0, 200, 2.4e9, 0.7, decay_s=3e-9)
    time, columns = tuning.read_table(tmp_path / tuning.point_name(0, 200), ("vdiff",))
    with pytest.raises(MeasureError):
        tuning.frequency_and_swing(time, columns["vdiff"])


def test_missing_point_fails(tmp_path):
    print("one point missing")
    write_plan(tmp_path, plan())
    (tmp_path / tuning.point_name(4, 600)).unlink()
    with pytest.raises(MeasureError):
        tuning.figures(tmp_path)
    assert tuning.main([str(tmp_path)]) == 1


def test_garbled_point_fails(tmp_path):
    print("one point with an unreadable number")
    write_plan(tmp_path, plan())
    path = tmp_path / tuning.point_name(2, 1000)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert tuning.main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    print("a point without vdiff")
    write_plan(tmp_path, plan())
    path = tmp_path / tuning.point_name(7, 200)
    path.write_text(path.read_text().replace("vdiff", "vother", 1))
    assert tuning.main([str(tmp_path)]) == 1
