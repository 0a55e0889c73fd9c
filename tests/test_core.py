# Core measurement tests

import math

import numpy as np
import pytest

from mentank.measure import core
from mentank.measure.waveform import MeasureError

VDD = 1.2
EN_S = 5e-9
KICK_S = 15e-9
STEP_S = 10e-12
SWITCH_OHM = 4.0
REFERENCE_A = 62e-6
JUNCTION_A = 0.4e-3


def enable_table(tau_s, final_a=2.5e-3, ripple=0.05, overshoot=0.0):
    time = np.arange(0, 60e-9, STEP_S)
    since = np.clip(time - EN_S, 0, None)
    settle = 1 - (1 - overshoot) * np.exp(-since / tau_s) - overshoot * np.exp(-since / (tau_s / 4))
    tail = np.where(time > EN_S, final_a * settle, 0.0)
    tail = tail * (1 + ripple * np.sin(2 * math.pi * 4.8e9 * time))
    tail_en = np.where(time > EN_S, VDD, 0.0)
    gate = np.where(time > EN_S, 0.6 * (1 - np.exp(-since / (tau_s / 2))), 0.0)
    return time, {"tail_en": tail_en, "gate": gate, "tail_sw": tail * SWITCH_OHM, "supply": tail - JUNCTION_A,
                  "sink": tail + REFERENCE_A}


def centred_settle_ns(tau_s):
    """Time for a first-order rise, averaged over the centred window, to stay within 5%."""
    half = core.AVERAGE_S / 2
    return tau_s * math.log(0.05 ** -1 * 2 * math.sinh(half / tau_s) * tau_s / core.AVERAGE_S) * 1e9


def write_off(folder, currents):
    for name, current in zip(core.OFF_POINTS, currents):
        time = np.arange(0, 20e-9, 50e-12)
        lines = ["time supply"] + [f"{t:.6e} {current:.6e}" for t in time]
        (folder / name).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau_s", [0.5e-9, 1e-9, 2e-9])
def test_first_order_settle(tau_s):
    print(f"tail rising with a {tau_s * 1e9:g} ns time constant under 5% ripple")
    time, columns = enable_table(tau_s)
    found = core.enable_figures(time, columns, VDD, KICK_S)
    assert found["tail_settle_ns"] == pytest.approx(centred_settle_ns(tau_s), abs=0.1)
    assert found["gate_settle_ns"] == pytest.approx(tau_s / 2 * math.log(20) * 1e9, abs=0.02)
    assert found["tail_ma"] == pytest.approx(2.562, rel=2e-3)
    assert found["tail_switch_mv"] == pytest.approx(10, rel=2e-3)
    assert found["active_supply_ma"] == pytest.approx(2.1, rel=2e-3)
    expected = 100 * (1 - math.exp(-(KICK_S - EN_S) / tau_s))
    assert found["tail_at_kick_pct"] == pytest.approx(expected, abs=0.3)


def test_tail_low_at_kick():
    print("a tail still at 60% when the kick fires")
    time, columns = enable_table(10e-9)
    found = core.enable_figures(time, columns, VDD, KICK_S)
    assert found["tail_at_kick_pct"] == pytest.approx(100 * (1 - math.exp(-1)) / (1 - math.exp(-4.5)), abs=1)


def test_late_enable_shifts_nothing():
    print("settling is counted from tail_en, not from time zero")
    time, columns = enable_table(1e-9)
    early = core.enable_figures(time, columns, VDD, KICK_S)["tail_settle_ns"]
    columns["tail_en"] = np.where(time > EN_S - 2e-9, VDD, 0.0)
    assert core.enable_figures(time, columns, VDD, KICK_S)["tail_settle_ns"] == pytest.approx(early + 2, abs=0.05)


def test_tail_never_rising_fails():
    print("a tail that stays off")
    time, columns = enable_table(1e-9)
    columns["tail_sw"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        core.enable_figures(time, columns, VDD, KICK_S)


@pytest.mark.parametrize("worst", [0, 3])
def test_off_current_picks_largest(tmp_path, worst):
    currents = [0.1e-6, 0.2e-6, 0.15e-6, 0.12e-6]
    currents[worst] = 0.45e-6
    print(f"largest off current at point {worst}")
    write_off(tmp_path, currents)
    assert core.off_current(tmp_path) == pytest.approx(0.45e-6)


def test_missing_off_point_fails(tmp_path):
    print("one power-down point missing")
    write_off(tmp_path, [0.1e-6] * 3)
    with pytest.raises(MeasureError):
        core.off_current(tmp_path)


def test_garbled_files_fail(tmp_path, monkeypatch):
    print("garbled enable waveform")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_off(tmp_path, [0.1e-6] * 4)
    time, columns = enable_table(1e-9)
    rows = ["time tail_en gate tail_sw supply sink"]
    rows += [f"{t:.6e} {a:.6e} {g:.6e} {b:.6e} {c:.6e} {d:.6e}" for t, a, g, b, c, d in
             zip(time, columns["tail_en"], columns["gate"], columns["tail_sw"], columns["supply"], columns["sink"])]
    path = tmp_path / "core_enable.txt"
    path.write_text("\n".join(rows) + "\n")
    assert core.main([str(tmp_path), "--kick-ns", "15"]) == 0
    rows[500] = rows[500].replace("e", "#", 1)
    path.write_text("\n".join(rows) + "\n")
    assert core.main([str(tmp_path), "--kick-ns", "15"]) == 1
    path.unlink()
    assert core.main([str(tmp_path), "--kick-ns", "15"]) == 1
