# Oscillator model equations

import math

import numpy as np
import pytest

from mentank import model

KT_300 = model.BOLTZMANN * 300


def parallel_tank(freq, conductance, capacitance, inductance):
    omega = 2 * np.pi * freq
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def tanh_stage(volts, small_signal, limit):
    return limit * np.tanh(small_signal * volts / limit)


def cubic_stage(small_signal, loss, capacitance, start, final):
    """Current of g v - b v^3 on a sweep, and the closed-form time to 90% of its final amplitude.

    Its describing conductance is g - 3 b A^2 / 4, so A^2 follows a logistic curve."""
    cubic = 4 * (small_signal - loss) / (3 * final ** 2)
    volts = np.linspace(-1.5, 1.5, 601)
    sigma = (small_signal - loss) / (2 * capacitance)
    share = model.SWING_SHARE
    time = math.log((final ** 2 / start ** 2 - 1) / (1 / share ** 2 - 1)) / (2 * sigma)
    return volts, small_signal * volts - cubic * volts ** 3, time


# Tank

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


# Describing function and envelope

def test_describing_conductance_of_tanh_stage():
    volts = np.linspace(-3, 3, 1201)
    amps = tanh_stage(volts, 20e-3, 2.5e-3)
    print("model test: tanh stage at small, moderate and large amplitude")
    assert model.describing_conductance(volts, amps, 1e-4) == pytest.approx(20e-3, rel=1e-4)
    # tanh x = x - x^3 / 3 gives g (1 - (g A / I)^2 / 4) while g A / I is small
    assert model.describing_conductance(volts, amps, 0.0125) == pytest.approx(20e-3 * (1 - 0.01 / 4), rel=2e-4)
    # far past the limit the fundamental is (4 / pi) I / A
    assert model.describing_conductance(volts, amps, 2.5) == pytest.approx(4 / math.pi * 2.5e-3 / 2.5, rel=0.01)


def test_describing_conductance_outside_sweep_fails():
    volts = np.linspace(-1, 1, 201)
    with pytest.raises(model.ModelError):
        model.describing_conductance(volts, tanh_stage(volts, 20e-3, 2.5e-3), 1.2)


def test_envelope_of_cubic_stage_has_closed_form():
    small_signal, loss, capacitance, start, final = 20e-3, 4e-3, 2.2e-12, 1.4e-4, 0.85
    volts, amps, expected = cubic_stage(small_signal, loss, capacitance, start, final)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    found_final, found_time = model.startup(amplitudes, gains, loss, capacitance, start)
    print(f"model test: cubic stage {found_time * 1e9:.4f} ns against {expected * 1e9:.4f} ns")
    assert found_final == pytest.approx(final, rel=2e-3)
    assert found_time == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("wrong", ["capacitance", "loss"])
def test_factor_of_two_shows_in_start_up(wrong):
    small_signal, loss, capacitance, start, final = 20e-3, 4e-3, 2.2e-12, 1.4e-4, 0.85
    volts, amps, expected = cubic_stage(small_signal, loss, capacitance, start, final)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    if wrong == "capacitance":
        capacitance *= 2
    else:
        loss *= 2
    _, found_time = model.startup(amplitudes, gains, loss, capacitance, start)
    assert abs(found_time / expected - 1) > 0.2


def test_tanh_stage_grows_at_its_small_signal_rate():
    # From a picovolt start the time is mostly ln(A1 / A0) / sigma, so a tiny start adds that alone
    volts = np.linspace(-1.5, 1.5, 601)
    amps = tanh_stage(volts, 20e-3, 2.5e-3)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    _, early = model.startup(amplitudes, gains, 4e-3, 2.2e-12, 1e-6)
    _, late = model.startup(amplitudes, gains, 4e-3, 2.2e-12, 1e-9)
    sigma = (20e-3 - 4e-3) / (2 * 2.2e-12)
    assert late - early == pytest.approx(math.log(1000) / sigma, rel=1e-3)


def test_start_up_needs_gain():
    volts = np.linspace(-1.5, 1.5, 601)
    amps = tanh_stage(volts, 3e-3, 2.5e-3)
    amplitudes = model.amplitude_grid(1.4)
    with pytest.raises(model.ModelError):
        model.startup(amplitudes, model.static_table(volts, amps, amplitudes), 4e-3, 2.2e-12, 1e-4)


# Balanced tail and centre levels

def known_grid(tail_gain=5e-3, centre_gain=8e-3, tail_rise=1e-3, centre_rise=2e-3):
    """Centre and tail currents linear in their own level and in v^2; tanh differential current."""
    differential = np.round(np.arange(0, 1.4001, 0.05), 6)
    centre = np.round(np.arange(0.3, 1.2001, 0.05), 6)
    tail = np.round(np.arange(0.0, 0.6501, 0.05), 6)
    t, c, v = np.meshgrid(tail, centre, differential, indexing="ij")
    currents = {
        "differential": tanh_stage(v, 20e-3, 2.5e-3) * (1 + 0 * t),
        "centre": centre_gain * (c - 0.7) - centre_rise * v ** 2,
        "tail": tail_gain * (t - 0.2) + tail_rise * v ** 2,
    }
    return model.BiasGrid(differential, centre, tail, currents)


def test_balanced_levels_of_known_grid():
    grid = known_grid()
    # The cycle mean of (A cos theta)^2 is A^2 / 2
    levels = grid.balance(0.6, [0.2, 0.7])
    assert levels[0] == pytest.approx(0.2 - 1e-3 * 0.18 / 5e-3, abs=1e-4)
    assert levels[1] == pytest.approx(0.7 + 2e-3 * 0.18 / 8e-3, abs=1e-4)
    volts = np.linspace(-1.4, 1.4, 561)
    assert grid.gain(0.6, levels) == pytest.approx(
        model.describing_conductance(volts, tanh_stage(volts, 20e-3, 2.5e-3), 0.6), rel=1e-3)


def test_balance_outside_grid_fails():
    grid = known_grid(tail_rise=20e-3)
    with pytest.raises(model.ModelError):
        grid.balance(1.2, [0.2, 0.7])


# Phase noise

def test_phase_noise_of_known_tank():
    # F = 3, R = 250 ohm, 2.2 pF, 0.8 V peak at 300 K: about -124 dBc/Hz at 1 MHz
    density = 3 * 4 * KT_300 / 250
    assert model.phase_noise_dbc(density, 2.2e-12, 0.8) == pytest.approx(-124.0, abs=0.5)
    # twice the amplitude is 6 dB better
    assert model.phase_noise_dbc(density, 2.2e-12, 1.6) == pytest.approx(
        model.phase_noise_dbc(density, 2.2e-12, 0.8) - 20 * math.log10(2), abs=1e-9)


def test_fm_term_of_known_gate_resistor():
    # 1.5 Mohm with 2.5 pF to ground at 300 K, 40 MHz/V: about -134.46 dBc/Hz at 1 MHz
    omega = 2 * math.pi * 1e6
    density = 4 * KT_300 * 1.5e6 / (1 + (omega * 1.5e6 * 2.5e-12) ** 2)
    assert model.fm_noise_dbc(40e6, density, 1e6) == pytest.approx(-134.46, abs=0.05)
    assert model.fm_noise_dbc(80e6, density, 1e6) == pytest.approx(-134.46 + 20 * math.log10(2), abs=0.05)
    assert model.fm_noise_dbc(40e6, density, 1e5) == pytest.approx(-134.46 + 20, abs=0.05)


def test_power_sum():
    assert model.power_sum_dbc(-120.0, -120.0) == pytest.approx(-120.0 + 10 * math.log10(2), abs=1e-9)
    assert model.power_sum_dbc(-120.0, -150.0) == pytest.approx(-120.0, abs=0.01)
    assert model.power_sum_dbc(-150.0, -120.0) == pytest.approx(-120.0, abs=0.01)


CORE = """* core
.subckt osc_core vdd vss tankp tankn ibias tail_en trim0 trim1 trim2 vtune div_run
X1 tankn tankp tail vss sg13_lv_nmos w=5u l=0.13u
X2 vdd tankn tankp vdd sg13_lv_pmos w=7.5u l=0.13u
X3 vtune vgp vtune vtune sg13_lv_pmos w=5u l=0.5u
X4 tail bias tail_sw vss sg13_lv_nmos w=5u l=0.25u
X5 vgp net_a vss rhigh l=40u w=0.5u
X6 net_a vss vss rhigh l=40u w=0.5u
X7 vdd bank_bias vss rhigh l=28.1u w=1u
X8 bank0p bit0 bank0n vss sg13_lv_nmos w=4.5u l=0.13u
.ends
"""


def test_core_device_groups():
    devices = model.core_devices(CORE)
    assert devices == {
        "x1": "nMOS pair", "x2": "pMOS pair", "x3": "varactors", "x4": "tail and mirror",
        "x5": "gate resistors", "x6": "gate resistors", "x7": "core resistors", "x8": "bank",
    }


def test_contributors_rank_largest_first():
    devices = model.core_devices(CORE)
    for first, second in ((3e-11, 1e-11), (1e-11, 3e-11)):
        parts = {"n.xdut.x1.nsg13_lv_nmos": first, "n.xdut.x2.nsg13_lv_pmos": second}
        ranked = model.contributors(parts, devices, {"coil": 1e-23})
        names = [name for name, _ in ranked]
        assert names[0] == ("nMOS pair" if first > second else "pMOS pair")
        assert names[-1] == "coil"


def noise_summary(tmp_path, lines):
    path = tmp_path / "model_noise.txt"
    path.write_text("frequency = 2.4e9\n" + "\n".join(lines) + "\n")
    return path


def test_noise_summary_reads_devices(tmp_path):
    path = noise_summary(tmp_path, [
        "onoise_spectrum = 5.0e-11",
        "onoise_n.xdut.x1.nsg13_lv_nmos = 3.0e-11",
        "onoise_n.xdut.x1.nsg13_lv_nmos_idid = 2.9e-11",
        "onoise_n.xdut.x5.nr1 = 4.0e-11",
        "onoise_n.xdut.x5.nr1_body thermal noise = 4.0e-11",
    ])
    total, parts = model.read_noise_summary(path)
    assert total == pytest.approx(5e-11)
    assert parts == {"n.xdut.x1.nsg13_lv_nmos": 3e-11, "n.xdut.x5.nr1": 4e-11}


def test_noise_summary_counts_a_wiring_resistor_once(tmp_path):
    # Extracted with wire resistance, each wiring resistor prints its total and its parts
    path = noise_summary(tmp_path, [
        "onoise_spectrum = 5.0e-11",
        "onoise_n.xdut.x1.nsg13_lv_nmos = 3.0e-11",
        "onoise_r.xdut.rw12 = 4.0e-11",
        "onoise_r.xdut.rw12_thermal = 4.0e-11",
        "onoise_r.xdut.rw12_1overf = 0.0",
    ])
    total, parts = model.read_noise_summary(path)
    assert parts == {"n.xdut.x1.nsg13_lv_nmos": 3e-11, "r.xdut.rw12": 4e-11}
    assert model.contributor_group("r.xdut.rw12", {}) == "core wiring"


def test_missing_and_garbled_noise_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_noise_summary(tmp_path / "none.txt")
    short = noise_summary(tmp_path, ["onoise_spectrum = 5.0e-11", "onoise_n.xdut.x1.nsg13_lv_nmos = 3.0e-11"])
    with pytest.raises(model.ModelError):
        model.read_noise_summary(short)
    garbled = noise_summary(tmp_path, ["onoise_spectrum = 5.0e-11", "onoise_n.xdut.x1.nsg13_lv_nmos = 3.0e-1x"])
    with pytest.raises(model.ModelError):
        model.read_noise_summary(garbled)
    without_total = noise_summary(tmp_path, ["onoise_n.xdut.x1.nsg13_lv_nmos = 3.0e-11"])
    with pytest.raises(model.ModelError):
        model.read_noise_summary(without_total)


def test_missing_and_garbled_gate_noise_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_gate_noise(tmp_path / "none.txt")
    path = tmp_path / "model_gate.txt"
    path.write_text("frequency onoise_spectrum\n1e4 1e-8\n1e5 1e-9\n1e6 1e-10\n")
    with pytest.raises(model.ModelError):
        model.read_gate_noise(path)
    path.write_text("frequency onoise_spectrum\n1e4 1e-8\n1e6 nan\n1e7 1e-10\n")
    with pytest.raises(model.ModelError):
        model.read_gate_noise(path)


# Sweep and operating point files

def grid_rows(tail, centre, differential):
    rows = []
    for t in tail:
        for c in centre:
            for v in differential:
                values = [c, t, 1e-3 * v, -1e-3 * v, 0.0, 0.0]
                rows.append(" ".join(f"{v:.6e} {value:.6e}" for value in values))
    return rows


def test_sweep_grid_reads_back(tmp_path):
    path = tmp_path / "model_dc.txt"
    path.write_text("\n".join(grid_rows([0.1, 0.2, 0.3, 0.4], [0.5, 0.6, 0.7, 0.8], [0, 0.1, 0.2, 0.3, 0.4])) + "\n")
    grid = model.read_grid(path)
    assert list(grid.tail) == [0.1, 0.2, 0.3, 0.4]
    # 1 mA/V out of coil_p and into coil_n is 1 mS of negative resistance
    assert grid.gain(0.1, [0.25, 0.65]) == pytest.approx(1e-3, rel=1e-6)


def test_missing_and_garbled_sweep_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_grid(tmp_path / "none.txt")
    rows = grid_rows([0.1, 0.2, 0.3, 0.4], [0.5, 0.6, 0.7, 0.8], [0, 0.1, 0.2, 0.3, 0.4])
    path = tmp_path / "model_dc.txt"
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_grid(path)
    path.write_text("\n".join(rows[:-1] + [rows[0]]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_grid(path)
    path.write_text("\n".join(rows[:5] + ["0.0 1.0 2.0"] + rows[5:]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_grid(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_operating_point(tmp_path / "none.txt")
    path = tmp_path / "model_op.txt"
    path.write_text("centre = 7.1e-01\n")
    with pytest.raises(model.ModelError):
        model.read_operating_point(path)
    path.write_text("centre = 7.1e-01\ntail = 2.2e-01\n")
    assert model.read_operating_point(path) == [pytest.approx(0.22), pytest.approx(0.71)]


def test_missing_and_garbled_ac_data(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "none.txt", 2)
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "bad.txt", 2)


# Model against the wake-up envelope

def logistic_wakeup(small_signal, loss, capacitance, final, seed, kick_s, frequency=50e9, run_s=32e-9):
    """A tank whose envelope follows the cubic stage's logistic law and passes seed at kick_s."""
    sigma = (small_signal - loss) / (2 * capacitance)
    time = np.arange(0, run_s, 1e-12)
    ratio = (final ** 2 / seed ** 2 - 1) * np.exp(-2 * sigma * (time - kick_s))
    return time, final / np.sqrt(1 + ratio) * np.sin(2 * np.pi * frequency * time)


def test_wakeup_comparison_of_known_envelope():
    small_signal, loss, capacitance, final = 20e-3, 4e-3, 2.2e-12, 0.85
    volts, amps, _ = cubic_stage(small_signal, loss, capacitance, 1e-3, final)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    time, vdiff = logistic_wakeup(small_signal, loss, capacitance, final, 1e-3, 6e-9)
    found = model.wakeup_comparison(time, vdiff, amplitudes, gains, loss, capacitance, kick=1e-7, kick_s=6e-9)
    print(f"model test: wake-up envelope {found['wakeup_startup_transistor_ns']:.4f} ns, "
          f"model {found['wakeup_startup_ns']:.4f} ns")
    assert found["wakeup_seed_mv"] == pytest.approx(1.0, rel=0.05)
    assert found["wakeup_startup_transistor_ns"] == pytest.approx(2.05, rel=0.02)
    assert found["wakeup_startup_error_pct"] < 2


def test_wakeup_comparison_sees_a_slower_model():
    small_signal, loss, capacitance, final = 20e-3, 4e-3, 2.2e-12, 0.85
    volts, amps, _ = cubic_stage(small_signal, loss, capacitance, 1e-3, final)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    time, vdiff = logistic_wakeup(small_signal, loss, capacitance, final, 1e-3, 6e-9)
    found = model.wakeup_comparison(time, vdiff, amplitudes, gains, loss, 2 * capacitance, kick=1e-7, kick_s=6e-9)
    assert found["wakeup_startup_error_pct"] == pytest.approx(100, rel=0.05)


def test_wakeup_comparison_needs_a_growing_tank_at_the_kick():
    small_signal, loss, capacitance, final = 20e-3, 4e-3, 2.2e-12, 0.85
    volts, amps, _ = cubic_stage(small_signal, loss, capacitance, 1e-3, final)
    amplitudes = model.amplitude_grid(1.4, points=400)
    gains = model.static_table(volts, amps, amplitudes)
    time, vdiff = logistic_wakeup(small_signal, loss, capacitance, final, 0.8, 6e-9)
    with pytest.raises(model.ModelError, match="already swings"):
        model.wakeup_comparison(time, vdiff, amplitudes, gains, loss, capacitance, kick=1e-7, kick_s=6e-9)
    with pytest.raises(model.ModelError, match="outside the run"):
        model.wakeup_comparison(time, vdiff, amplitudes, gains, loss, capacitance, kick=1e-7, kick_s=0.5e-9)


def test_dying_tank_has_no_startup():
    time = np.arange(0, 30e-9, 1e-12)
    vdiff = 1e-4 * np.exp(-time / 3e-9) * np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(model.ModelError, match="dies out"):
        model.transistor_startup(time, vdiff)
    with pytest.raises(model.ModelError, match="dies out"):
        model.wakeup_comparison(time, vdiff, None, None, 4e-3, 2.2e-12, kick=1e-7, kick_s=6e-9)
