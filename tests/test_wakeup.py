# Wake-up figures

import numpy as np
import pytest

from mentank.measure import wakeup
from mentank.measure.waveform import MeasureError

VDD = 1.2


def step(time, at, high=VDD):
    return np.where(time >= at, high, 0.0)


def synthetic(ready_at=110e-9, grow_from=20e-9, frequency=2.4e9, gates=(0.002, -0.001)):
    """en at 10 ns, tail settled at 12 ns, swing growing from grow_from with an 3 ns time constant to 0.8 V.

    The varactor gates sit at the given levels and carry the single-ended swing. Every bank bit is
    on, its nodes swing 0.3 V about vss, and its pull-ups' bias sits at vdd, so the largest stress
    is 1.5 V from a gate to a bank node.
    """
    time = np.arange(0, 300e-9, 5e-12)
    growth = np.where(time > grow_from, 1 - np.exp(-np.clip(time - grow_from, 0, None) / 3e-9), 0.0)
    vdiff = 0.8 * growth * np.sin(2 * np.pi * frequency * time)
    columns = {
        "vgp": gates[0] + vdiff / 2,
        "vgn": gates[1] - vdiff / 2,
        "vdiff": vdiff,
        "en": step(time, 10e-9),
        "ready": step(time, ready_at),
        "arm": step(time, 40e-9),
        "margin": 0.2 * growth - 0.05,
        "tail_sw": np.where(time >= 12e-9, 10e-3, 0.0),
        "bias": np.full_like(time, VDD),
    }
    for bit in range(3):
        columns[f"bit{bit}"] = np.full_like(time, VDD)
        columns[f"bankp{bit}"] = 0.3 * vdiff / 0.8
        columns[f"bankn{bit}"] = -0.3 * vdiff / 0.8
    return time, columns


def test_known_wakeup():
    time, columns = synthetic()
    found = wakeup.figures(time, columns, VDD, kick_s=20e-9)
    assert found["ready_ns"] == pytest.approx(100, abs=0.1)
    # 10% band of 3 ns growth: 20 ns + 3 ns * ln(10) = 26.9 ns, at half-cycle resolution
    assert found["amplitude_settled_ns"] == pytest.approx(16.9, abs=0.3)
    assert found["ready_after_amplitude_ns"] == pytest.approx(83.1, abs=0.3)
    assert found["final_swing_v"] == pytest.approx(0.8, rel=0.01)
    assert found["final_mhz"] == pytest.approx(2400, rel=1e-3)
    assert found["tail_switch_mv"] == pytest.approx(10, rel=1e-3)
    assert found["bank_stress_v"] == pytest.approx(1.5, abs=2e-3)
    # first comparator decision 20 ns after det_arm, at 60 ns, 40 ns into the growth
    assert found["margin_first_sample_mv"] == pytest.approx(1e3 * (0.2 * (1 - np.exp(-40 / 3)) - 0.05), abs=1)
    assert found["margin_swing_mv"] == pytest.approx(found["margin_first_sample_mv"], abs=1)


def test_kick_amplitude_reads_the_residue_before_the_kick():
    time, columns = synthetic(grow_from=30e-9)
    residue = 0.002 * np.clip(time / 20e-9, 0, 1) * np.sin(2 * np.pi * 2.4e9 * time)
    columns["vdiff"] = np.where(time < 30e-9, residue, columns["vdiff"])
    found = wakeup.figures(time, columns, VDD, kick_s=20e-9)
    assert found["kick_amplitude_mv"] == pytest.approx(2.0, abs=0.05)


def test_kick_amplitude_window_is_the_ns_before_the_kick():
    time, columns = synthetic(grow_from=30e-9)
    columns["vdiff"] = np.where((time > 18e-9) & (time < 18.1e-9), 0.005, columns["vdiff"])
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["kick_amplitude_mv"] == pytest.approx(0, abs=1e-6)
    columns["vdiff"] = np.where((time > 19.5e-9) & (time < 19.6e-9), -0.005, columns["vdiff"])
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["kick_amplitude_mv"] == pytest.approx(5, abs=1e-6)


@pytest.mark.parametrize("gates, expected", [((0.003, -0.007), -7), ((-0.007, 0.003), -7),
                                             ((0.007, -0.003), 7), ((-0.003, 0.007), 7)])
def test_gate_level_is_the_worse_gate_with_its_sign(gates, expected):
    time, columns = synthetic(gates=gates)
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["gate_mv"] == pytest.approx(expected, abs=0.2)


def test_gate_level_is_taken_at_ready():
    time, columns = synthetic(gates=(0.004, 0.001))
    columns["vgp"] = columns["vgp"] + np.where(time > 112e-9, 0.05, 0.0) + np.where(time < 90e-9, -0.05, 0.0)
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["gate_mv"] == pytest.approx(4, abs=0.2)


def test_gate_level_needs_whole_cycles_before_ready(capsys):
    time, columns = synthetic(ready_at=21e-9, grow_from=20e-9)
    assert "gate_mv" not in wakeup.figures(time, columns, VDD, kick_s=20e-9)
    assert "no gate level" in capsys.readouterr().err


@pytest.mark.parametrize("node", ["bankp1", "bankn2"])
def test_bank_stress_over_the_wakeup(node):
    time, columns = synthetic()
    # A dip before enable is no part of the wake-up; one just after it is.
    columns[node] = np.where((time > 4e-9) & (time < 5e-9), -0.6, columns[node])
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["bank_stress_v"] == pytest.approx(1.5, abs=2e-3)
    columns[node] = np.where((time > 11e-9) & (time < 12e-9), -0.45, columns[node])
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["bank_stress_v"] == pytest.approx(1.65, abs=2e-3)


def test_bank_stress_from_an_off_bit():
    time, columns = synthetic()
    columns["bit0"] = np.zeros_like(time)
    columns["bankp0"] = VDD + columns["bankp0"]
    columns["bankn0"] = VDD + columns["bankn0"]
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["bank_stress_v"] == pytest.approx(1.5, abs=2e-3)


def test_late_ready_reads_late():
    time, columns = synthetic(ready_at=210e-9)
    assert wakeup.figures(time, columns, VDD, kick_s=20e-9)["ready_ns"] == pytest.approx(200, abs=0.1)


def test_ready_before_amplitude_is_negative():
    time, columns = synthetic(ready_at=15e-9, grow_from=30e-9)
    found = wakeup.figures(time, columns, VDD, kick_s=20e-9)
    assert found["ready_after_amplitude_ns"] < 0
    assert found["ready_after_frequency_ns"] < 0


def test_ready_that_never_rises_fails():
    time, columns = synthetic()
    columns["ready"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="ready"):
        wakeup.figures(time, columns, VDD, kick_s=20e-9)


def test_dead_tank_fails():
    time, columns = synthetic()
    columns["vdiff"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        wakeup.figures(time, columns, VDD, kick_s=20e-9)


def test_main_missing_and_garbled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert wakeup.main([str(tmp_path), "--kick-ns", "20"]) == 1
    (tmp_path / "wakeup.txt").write_text("time vdiff en ready arm margin tail_sw vgp vgn\n0 0 0 0 0 0 nan-ish 0 0\n")
    assert wakeup.main([str(tmp_path), "--kick-ns", "20"]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("dropped", ["vgn", "bankn1"])
def test_main_fails_without_a_column(tmp_path, monkeypatch, capsys, dropped):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time, columns = synthetic()
    names = [name for name in wakeup.COLUMNS if name != dropped]
    table = np.column_stack([time] + [columns[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    assert wakeup.main([str(tmp_path), "--kick-ns", "20"]) == 1
    assert dropped in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time, columns = synthetic()
    names = ["time"] + list(wakeup.COLUMNS)
    table = np.column_stack([time] + [columns[name] for name in wakeup.COLUMNS])
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    assert wakeup.main([str(tmp_path), "--kick-ns", "20"]) == 0
    assert "ready_ns = 100" in capsys.readouterr().out
