# Detector-alone swing margin measurement

from pathlib import Path

import numpy as np
import pytest

from mentank.measure import detector_alone
from mentank.measure.waveform import MeasureError

VDD = 1.2
STEP = 20e-12
END = 60e-9
ARM_AT = 2e-9
FREQ = 2.5e9
CASES = Path(__file__).parent / "cases"


def bench(margin=0.030, swing=0.36, arm_at=ARM_AT, end=END):
    """Waveforms shaped like the detector_alone bench's: the margin starts at -0.2 V, settles
    to its final value with an 8 ns time constant after arm rises, and ripples by 2 mV at the
    tank frequency."""
    time = np.arange(0, end + STEP / 2, STEP)
    armed = time >= arm_at
    settle = np.where(armed, 1 - np.exp(-(time - arm_at) / 8e-9), 0.0)
    ripple = 0.002 * (1 + np.cos(2 * np.pi * FREQ * time))
    columns = {
        "v(arm)": np.where(armed, VDD, 0.0),
        "margin": -0.2 + (margin + 0.2) * settle + ripple,
        "drive": swing * np.sin(2 * np.pi * FREQ * time + 0.3),
        "common": np.full_like(time, 0.55),
    }
    return time, columns


def write(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_known_answer():
    print("detector_alone: 30 mV settled margin")
    found = detector_alone.figures(*bench(), VDD)
    # The settling tail takes 5.3 mV off at the first ripple trough, 30.2 ns after arming
    assert found["swing_margin_mv"] == pytest.approx(30 - 230 * np.exp(-30.2 / 8), abs=0.02)
    assert found["drive_peak_v"] == pytest.approx(0.36, abs=1e-3)
    assert found["tank_cm_v"] == pytest.approx(0.55, abs=1e-6)


def test_negative_margin():
    print("detector_alone: output below the threshold")
    found = detector_alone.figures(*bench(margin=-0.025), VDD)
    assert found["swing_margin_mv"] < -24


@pytest.mark.parametrize("first, second", [(0.012, 0.025), (0.025, 0.012)])
def test_worst_dip_in_either_order(first, second):
    print(f"detector_alone: dips to {first} V and {second} V")
    time, columns = bench(margin=0.050)
    columns["margin"][(time > 35e-9) & (time < 35.5e-9)] = first
    columns["margin"][(time > 50e-9) & (time < 50.5e-9)] = second
    assert detector_alone.figures(time, columns, VDD)["swing_margin_mv"] == pytest.approx(12, abs=0.01)


def test_dip_before_settling_is_left_out():
    print("detector_alone: a dip 20 ns after arming")
    time, columns = bench(margin=0.050)
    columns["margin"][(time > 22e-9) & (time < 22.5e-9)] = -0.1
    assert detector_alone.figures(time, columns, VDD)["swing_margin_mv"] == pytest.approx(50 - 250 * np.exp(-30.2 / 8), abs=0.02)


def test_wrong_swing_fails():
    print("detector_alone: drive at 0.4 V differential peak")
    with pytest.raises(MeasureError, match="differential peak"):
        detector_alone.figures(*bench(swing=0.40), VDD)


def test_short_run_fails():
    print("detector_alone: run ends 35 ns after arming")
    with pytest.raises(MeasureError, match="armed after settling"):
        detector_alone.figures(*bench(end=37e-9), VDD)


def test_arm_never_rises_fails():
    print("detector_alone: arm stays low")
    time, columns = bench()
    columns["v(arm)"][:] = 0.0
    with pytest.raises(MeasureError, match="one armed window"):
        detector_alone.figures(time, columns, VDD)


def test_arm_pulsed_twice_fails():
    print("detector_alone: arm falls and rises again")
    time, columns = bench()
    columns["v(arm)"][(time > 20e-9) & (time < 21e-9)] = 0.0
    with pytest.raises(MeasureError, match="one armed window"):
        detector_alone.figures(time, columns, VDD)


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    print("detector_alone: command line on a written table")
    write(tmp_path / "detector_alone.txt", *bench(margin=0.040))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert detector_alone.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["swing_margin_mv"]) == pytest.approx(40 - 240 * np.exp(-30.2 / 8), abs=0.02)


def test_missing_column(tmp_path, monkeypatch):
    print("detector_alone: table without the drive column")
    time, columns = bench()
    del columns["drive"]
    write(tmp_path / "detector_alone.txt", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert detector_alone.main([str(tmp_path)]) == 1


def test_missing_file(tmp_path, monkeypatch):
    print("detector_alone: no table")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert detector_alone.main([str(tmp_path)]) == 1


def test_garbled_file(monkeypatch):
    print("detector_alone: unreadable number")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert detector_alone.main([str(CASES), "--file", "detector_alone_garbled.txt"]) == 1
