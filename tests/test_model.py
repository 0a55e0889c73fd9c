# Oscillator model equations

import math

import numpy as np
import pytest

from mentank import model


def parallel_tank(freq, conductance, capacitance, inductance):
    omega = 2 * np.pi * freq
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_tank_mode_of_known_rlc():
    freq = np.linspace(1.5e9, 3.5e9, 2001)
    y = parallel_tank(freq, -2e-3, 2.2e-12, 2e-9)
    f0, capacitance, conductance = model.tank_mode(freq, y)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2.2e-12)), rel=1e-4)
    # dB/dw = C + 1/(w^2 L) = 2C at resonance, so half of it is C
    assert capacitance == pytest.approx(2.2e-12, rel=1e-3)
    assert conductance == pytest.approx(-2e-3, rel=1e-6)
    assert model.growth_rate(conductance, capacitance) == pytest.approx(2e-3 / 4.4e-12, rel=1e-3)


def test_tank_mode_without_resonance_fails():
    freq = np.linspace(1.5e9, 3.5e9, 101)
    with pytest.raises(model.ModelError):
        model.tank_mode(freq, 1e-3 + 1j * 2 * np.pi * freq * 1e-12)


def test_kick_amplitude_of_short_pulse():
    # A 10 fC pulse much shorter than a period leaves Q / 2C in the differential mode
    amplitude = model.kick_amplitude(1e6, 1e-12, 0.0, amps=10e-6, width=1e-9, edge=1e-12)
    assert amplitude == pytest.approx(10e-15 / 2 / 1e-12, rel=1e-3)


def test_kick_amplitude_of_long_pulse_is_smaller():
    # 1 ns at 2.4 GHz: |sin(pi f T) / (pi f T)| of the short-pulse value
    short = 10e-15 / 2 / 2e-12
    found = model.kick_amplitude(2.4e9, 2e-12, 0.0, amps=10e-6, width=1e-9, edge=1e-12)
    x = math.pi * 2.4e9 * 1e-9
    assert found == pytest.approx(short * abs(math.sin(x) / x), rel=0.02)


def test_describing_conductance_limits():
    assert model.describing_conductance(1e-3, 10e-3, 2.5e-3) == pytest.approx(10e-3)
    # far past the limit the fundamental is (4 / pi) I / A
    assert model.describing_conductance(10.0, 10e-3, 2.5e-3) == pytest.approx(4 / math.pi * 2.5e-3 / 10, rel=1e-3)


def test_startup_time_of_pure_growth():
    # A current limit far away leaves plain exponential growth, ln(0.9 A_f / A_0) / sigma
    small_signal, loss, capacitance = 20e-3, 4e-3, 2e-12
    sigma = (small_signal - loss) / (2 * capacitance)
    found = model.startup_time(small_signal, loss, capacitance, 1e-4, 0.9, share=0.01, step=1e-13)
    assert found == pytest.approx(math.log(0.009 / 1e-4) / sigma, rel=0.01)


def test_startup_time_needs_gain():
    with pytest.raises(model.ModelError):
        model.startup_time(1e-3, 2e-3, 2e-12, 1e-4, 0.9)


def test_phase_noise_of_known_tank():
    # F = 3, R = 250 ohm, 2.2 pF, 0.8 V peak at 300 K: about -124 dBc/Hz at 1 MHz
    density = 3 * 4 * model.BOLTZMANN * 300 / 250
    assert model.phase_noise_dbc(density, 2.2e-12, 0.8) == pytest.approx(-124.0, abs=0.5)
    # twice the amplitude is 6 dB better
    assert model.phase_noise_dbc(density, 2.2e-12, 1.6) == pytest.approx(
        model.phase_noise_dbc(density, 2.2e-12, 0.8) - 20 * math.log10(2), abs=1e-9)


def test_missing_and_garbled_ac_data(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "none.txt", 2)
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "bad.txt", 2)
