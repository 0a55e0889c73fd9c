# Core swing measurement

import math

import numpy as np
import pytest

from mentank.measure import swing
from mentank.measure.waveform import MeasureError

STEP_S = 5e-12
LENGTH_S = 30e-9


def write_point(folder, code, millivolt, amplitude, frequency=2.4e9, decay_s=None):
    time = np.arange(0, LENGTH_S, STEP_S)
    envelope = amplitude * np.ones_like(time)
    if decay_s is not None:
        envelope = amplitude * np.exp(-time / decay_s)
    vdiff = envelope * np.sin(2 * math.pi * frequency * time + 0.2)
    lines = ["time vdiff"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, vdiff)]
    (folder / f"swing_c{code}_v{millivolt}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(0.9, 0.8, 0.7, 0.45), (0.45, 0.7, 0.8, 0.9)])
def test_smallest_swing_either_order(tmp_path, order):
    for (code, millivolt), amplitude in zip(swing.POINTS, order):
        write_point(tmp_path, code, millivolt, amplitude)
    found = swing.figures(tmp_path)
    assert found["swing_v"] == pytest.approx(0.45, rel=0.01)
    assert found["c0_v200_mhz"] == pytest.approx(2400, rel=0.002)


def test_missing_point(tmp_path):
    for code, millivolt in swing.POINTS[:3]:
        write_point(tmp_path, code, millivolt, 0.8)
    with pytest.raises(MeasureError, match="missing"):
        swing.figures(tmp_path)


def test_decaying_tank(tmp_path):
    for code, millivolt in swing.POINTS:
        write_point(tmp_path, code, millivolt, 0.8, decay_s=10e-9)
    with pytest.raises(MeasureError, match="decays"):
        swing.figures(tmp_path)


def test_garbled_point(tmp_path, capsys):
    for code, millivolt in swing.POINTS:
        write_point(tmp_path, code, millivolt, 0.8)
    (tmp_path / "swing_c7_v1000.txt").write_text("time vdiff\n0 0.1\n1e-12 nan?\n2e-12 0.3\n")
    assert swing.main([str(tmp_path)]) == 1
    assert "swing: error" in capsys.readouterr().err
