# Tuning gain measurement tests

import math

import numpy as np
import pytest

from mentank.measure import tuning_gain
from mentank.measure.waveform import MeasureError

STEP_S = 5e-12
LENGTH_S = 10e-9


def write_point(folder, code, millivolt, frequency, swing=0.8):
    time = np.arange(0, LENGTH_S, STEP_S)
    vdiff = swing * np.sin(2 * math.pi * frequency * time + 0.3)
    lines = ["time vdiff"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, vdiff)]
    (folder / tuning_gain.point_name(code, millivolt)).write_text("\n".join(lines) + "\n")


def write_curves(folder, gain_mhz_per_v=100.0, rises=None):
    """Each code falls at a steady gain from 2550 MHz less 40 MHz a code; rises = {(code, index): MHz} bends it."""
    for code in tuning_gain.CODES:
        top = 2550.0 - 40.0 * code
        for index, millivolt in enumerate(tuning_gain.TUNE_MV):
            frequency = top - gain_mhz_per_v * (millivolt - tuning_gain.TUNE_MV[0]) / 1e3
            if rises and (code, index) in rises:
                step = gain_mhz_per_v * 0.2
                frequency += step + rises[code, index]
            write_point(folder, code, millivolt, frequency * 1e6)


def write_admittance(folder, quality, capacitance_ff=None, tune=None):
    """varactor_ratio.txt for a known Q and capacitance at each tuning voltage, under the gate MIM."""
    tune = np.array(tuning_gain.Q_MV) / 1e3 if tune is None else np.asarray(tune)
    quality = np.broadcast_to(np.asarray(quality, dtype=float), tune.shape)
    if capacitance_ff is None:
        capacitance_ff = np.linspace(300, 700, len(tune))
    omega = 2 * math.pi * tuning_gain.Q_FREQUENCY_HZ
    susceptance = omega * np.asarray(capacitance_ff) * 1e-15
    admittance = susceptance / quality + 1j * susceptance
    ratio = 1 / (1 + admittance / (1j * omega * tuning_gain.GATE_MIM_F))
    lines = ["vtune rre rim"] + [f"{v:g} {r.real:.9e} {r.imag:.9e}" for v, r in zip(tune, ratio)]
    (folder / tuning_gain.Q_FILE).write_text("\n".join(lines) + "\n")


def quality_with_dip(where_mv, lowest, other_mv=None, other=None):
    quality = np.full(len(tuning_gain.Q_MV), 20.0)
    quality[tuning_gain.Q_MV.index(where_mv)] = lowest
    if other_mv is not None:
        quality[tuning_gain.Q_MV.index(other_mv)] = other
    return quality


def test_known_gain_and_q(tmp_path):
    print("100 MHz/V in every code, Q 20 with a dip to 6 at 0.45 V")
    write_curves(tmp_path)
    write_admittance(tmp_path, quality_with_dip(450, 6.0))
    found = tuning_gain.figures(tmp_path)
    for code in tuning_gain.CODES:
        assert found[f"code{code}_gain_mhz_per_v"] == pytest.approx(100, abs=0.5)
    assert found["reverse_mhz"] == pytest.approx(-20, abs=0.3)
    assert found["varactor_q_min"] == pytest.approx(6.0, rel=1e-4)
    assert found["varactor_q_min_at_mv"] == 450
    assert found["varactor_low_ff"] == pytest.approx(300, rel=1e-4)
    assert found["varactor_high_ff"] == pytest.approx(700, rel=1e-4)


def test_rising_curve_has_negative_gain(tmp_path):
    print("a curve that rises with vtune gives a negative gain and a positive reverse step")
    write_curves(tmp_path, gain_mhz_per_v=-50.0)
    write_admittance(tmp_path, 20.0)
    found = tuning_gain.figures(tmp_path)
    assert found["code0_gain_mhz_per_v"] == pytest.approx(-50, abs=0.5)
    assert found["reverse_mhz"] == pytest.approx(10, abs=0.3)


@pytest.mark.parametrize("order", ["first code", "last code"])
def test_largest_rise_in_either_code(tmp_path, order):
    first, last = tuning_gain.CODES[0], tuning_gain.CODES[-1]
    big, small = (first, last) if order == "first code" else (last, first)
    print(f"a 7 MHz rise in code {big} and a 2 MHz rise in code {small}")
    write_curves(tmp_path, rises={(big, 3): 7.0, (small, 1): 2.0})
    write_admittance(tmp_path, 20.0)
    assert tuning_gain.figures(tmp_path)["reverse_mhz"] == pytest.approx(7, abs=0.3)


@pytest.mark.parametrize("dips", [((300, 4.2), (800, 7.5)), ((800, 4.2), (300, 7.5))])
def test_lowest_q_in_either_place(tmp_path, dips):
    (low_mv, low), (other_mv, other) = dips
    print(f"Q {low} at {low_mv} mV and {other} at {other_mv} mV")
    write_curves(tmp_path)
    write_admittance(tmp_path, quality_with_dip(low_mv, low, other_mv, other))
    found = tuning_gain.figures(tmp_path)
    assert found["varactor_q_min"] == pytest.approx(low, rel=1e-4)
    assert found["varactor_q_min_at_mv"] == low_mv


def test_negative_conductance_fails(tmp_path):
    print("a gain element in place of the varactor's loss")
    write_curves(tmp_path)
    write_admittance(tmp_path, -8.0)
    with pytest.raises(MeasureError):
        tuning_gain.figures(tmp_path)
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_inductive_admittance_fails(tmp_path):
    print("current of the wrong sign reads as an inductor")
    write_curves(tmp_path)
    write_admittance(tmp_path, 10.0, capacitance_ff=np.full(len(tuning_gain.Q_MV), -400.0))
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_coarse_sweep_fails(tmp_path):
    print("a Q sweep in 0.1 V steps misses the depletion-to-inversion dip")
    write_curves(tmp_path)
    write_admittance(tmp_path, 10.0, capacitance_ff=np.linspace(300, 700, 9), tune=np.linspace(0.2, 1.0, 9))
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_missing_point_fails(tmp_path):
    print("one tuning point missing")
    write_curves(tmp_path)
    write_admittance(tmp_path, 20.0)
    (tmp_path / tuning_gain.point_name(tuning_gain.CODES[-1], 600)).unlink()
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_missing_admittance_fails(tmp_path):
    print("no admittance file")
    write_curves(tmp_path)
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_garbled_admittance_fails(tmp_path):
    print("an unreadable number in the admittance file")
    write_curves(tmp_path)
    write_admittance(tmp_path, 20.0)
    path = tmp_path / tuning_gain.Q_FILE
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_garbled_point_fails(tmp_path):
    print("an unreadable number in a tuning point")
    write_curves(tmp_path)
    write_admittance(tmp_path, 20.0)
    path = tmp_path / tuning_gain.point_name(tuning_gain.CODES[0], 400)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_q_does_not_depend_on_the_mim(tmp_path):
    print("Q read against a gate MIM taken 20% off its drawn value")
    write_curves(tmp_path)
    write_admittance(tmp_path, quality_with_dip(400, 5.5))
    tune, quality, capacitance = tuning_gain.varactor_q(tmp_path / tuning_gain.Q_FILE, 1.2 * tuning_gain.GATE_MIM_F)
    assert quality.min() == pytest.approx(5.5, rel=1e-4)
    assert capacitance[0] == pytest.approx(1.2 * 300e-15, rel=1e-4)


def test_inverted_ratio_fails(tmp_path):
    print("tank over gates in place of gates over tank")
    write_curves(tmp_path)
    write_admittance(tmp_path, 20.0)
    path = tmp_path / tuning_gain.Q_FILE
    tune, columns = tuning_gain.read_table(path, ["rre", "rim"])
    inverted = 1 / (columns["rre"] + 1j * columns["rim"])
    lines = ["vtune rre rim"] + [f"{v:g} {r.real:.9e} {r.imag:.9e}" for v, r in zip(tune, inverted)]
    path.write_text("\n".join(lines) + "\n")
    assert tuning_gain.main([str(tmp_path)]) == 1


def test_unresolved_phase_reads_as_the_ceiling(tmp_path):
    print("a lossless end of the sweep whose phase comes out slightly negative")
    write_curves(tmp_path)
    quality = quality_with_dip(500, 7.0)
    quality[-1] = -4000.0
    quality[-2] = 5000.0
    write_admittance(tmp_path, quality)
    tune, found, _ = tuning_gain.varactor_q(tmp_path / tuning_gain.Q_FILE)
    assert found[-1] == tuning_gain.Q_CEILING
    assert found[-2] == tuning_gain.Q_CEILING
    assert found.min() == pytest.approx(7.0, rel=1e-4)
