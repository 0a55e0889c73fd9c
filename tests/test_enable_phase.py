# Enable-phase figures

import numpy as np
import pytest

from mentank.measure import enable_phase
from mentank.measure.waveform import MeasureError

VDD = 1.2


def step(time, at, high=VDD):
    return np.where(time >= at, high, 0.0)


def waiting_case(en_at=12e-9, arm_at=42e-9):
    """en rises at en_at, the one-hot state walks IDLE to ARM at arm_at and waits in WAIT."""
    time = np.arange(0, 60e-9, 10e-12)
    arm = step(time, arm_at)
    columns = {
        "en": step(time, en_at),
        "det_arm": arm,
        "div_run": np.zeros_like(time),
        "ready": np.zeros_like(time),
        "det": np.zeros_like(time),
        "xseq.state_0": VDD - arm,
        "xseq.state_1": np.zeros_like(time),
        "xseq.state_2": step(time, arm_at) - step(time, arm_at + 10e-9),
        "xseq.state_3": step(time, arm_at + 10e-9),
        "xseq.state_4": np.zeros_like(time),
    }
    return time, columns


def write_case(folder, case, time, columns):
    names = ("time",) + enable_phase.COLUMNS
    rows = np.column_stack([time] + [columns[name] for name in enable_phase.COLUMNS])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / f"enable_phase_{case}.txt").write_text("\n".join(lines) + "\n")


def test_waiting_case_passes_with_its_arm_time():
    arm_s, reasons = enable_phase.judge(*waiting_case(en_at=12e-9, arm_at=42e-9), VDD)
    assert reasons == []
    assert arm_s == pytest.approx(30e-9, abs=20e-12)


def test_arm_that_never_rises_fails():
    time, columns = waiting_case()
    columns["det_arm"] = np.zeros_like(time)
    arm_s, reasons = enable_phase.judge(time, columns, VDD)
    assert arm_s is None
    assert "det_arm never rises" in reasons


def test_arm_before_enable_is_not_counted():
    time, columns = waiting_case(en_at=30e-9, arm_at=20e-9)
    arm_s, reasons = enable_phase.judge(time, columns, VDD)
    assert arm_s is None
    assert "det_arm never rises" in reasons


def test_ready_glitch_fails():
    time, columns = waiting_case()
    columns["ready"] = step(time, 50e-9) - step(time, 50.2e-9)
    assert "ready rises" in enable_phase.judge(time, columns, VDD)[1]


def test_all_zero_state_fails():
    time, columns = waiting_case()
    for bit in enable_phase.STATE_BITS:
        columns[bit] = np.where(time > 20e-9, 0.0, columns[bit])
    reasons = enable_phase.judge(time, columns, VDD)[1]
    assert "state all-zero at the end" in reasons


def test_two_state_bits_fail():
    time, columns = waiting_case()
    columns["xseq.state_4"] = columns["xseq.state_3"]
    assert "more than one state bit high at the end" in enable_phase.judge(time, columns, VDD)[1]


def test_arm_falling_before_the_end_fails():
    time, columns = waiting_case()
    columns["det_arm"] = step(time, 42e-9) - step(time, 52e-9)
    reasons = enable_phase.judge(time, columns, VDD)[1]
    assert any("det_arm low at the end" in reason for reason in reasons)


def test_counts_failing_cases_and_spans_arm_times(tmp_path):
    for case, arm_at in enumerate((42e-9, 32e-9, 41e-9)):
        write_case(tmp_path, case, *waiting_case(arm_at=arm_at))
    time, columns = waiting_case()
    columns["det_arm"] = np.zeros_like(time)
    write_case(tmp_path, 3, time, columns)
    found = enable_phase.figures(tmp_path, VDD, cases=4)
    assert found["failures"] == 1
    assert found["arm_first_ns"] == pytest.approx(20, abs=0.05)
    assert found["arm_last_ns"] == pytest.approx(30, abs=0.05)


def test_missing_case_fails(tmp_path):
    write_case(tmp_path, 0, *waiting_case())
    with pytest.raises(MeasureError, match="enable_phase_1.txt is missing"):
        enable_phase.figures(tmp_path, VDD, cases=2)


def test_garbled_case_fails(tmp_path):
    write_case(tmp_path, 0, *waiting_case())
    text = (tmp_path / "enable_phase_0.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "enable_phase_0.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        enable_phase.figures(tmp_path, VDD, cases=1)


def test_main_fails_without_a_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert enable_phase.main([str(tmp_path / "absent")]) == 1
