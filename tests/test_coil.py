# Coil model and fit

import numpy as np
import pytest

from mentank import coil

DATA = "data/coil_reference.toml"


def reference():
    return coil.load(DATA)


def test_reference_inductance_and_q():
    data = reference()
    freq = np.array([0.1e9, 2.4e9])
    z = coil.differential_impedance(coil.y_parameters(freq, data["reference"]))
    # Two half-windings of 1.0526 nH in series; a factor of 2 in either would show
    assert coil.inductance(freq[:1], z[:1])[0] == pytest.approx(2.105e-9, rel=0.02)
    assert coil.quality(z[1]) == pytest.approx(10.0, rel=0.03)


def test_series_branch_alone():
    values = {"ls_h": 1e-9, "rs_ohm": 1.0, "rk_ohm": 1e9, "k": 1e-6}
    z = coil.series_impedance(2 * np.pi * 1e9, values)
    assert z.real == pytest.approx(1.0, rel=1e-6)
    assert z.imag == pytest.approx(2 * np.pi, rel=1e-6)


def test_fit_recovers_known_values():
    data = reference()
    freq = coil.frequencies(data["sweep"])
    found = coil.fit(freq, coil.y_parameters(freq, data["known"]))
    errors = coil.element_errors_pct(found, data["known"])
    assert max(errors.values()) < 2


def test_self_resonance_of_lc():
    freq = np.linspace(1e9, 20e9, 2001)
    omega = 2 * np.pi * freq
    # parallel L = 2 nH, C = 50 fF resonates at 15.9 GHz
    z = 1 / (1 / (1j * omega * 2e-9) + 1j * omega * 50e-15)
    assert coil.self_resonance(freq, z) == pytest.approx(1 / (2 * np.pi * np.sqrt(2e-9 * 50e-15)), rel=1e-3)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(coil.CoilDataError):
        coil.load(tmp_path / "none.toml")
    assert coil.main(["build", "--data", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1


def test_garbled_data_file_fails(tmp_path):
    text = open(DATA).read()
    (tmp_path / "broken.toml").write_text(text.replace("ls_h = 1.0526e-9", "ls_h = 1.05x26e-9"))
    with pytest.raises(coil.CoilDataError):
        coil.load(tmp_path / "broken.toml")
    (tmp_path / "negative.toml").write_text(text.replace("rs_ohm = 0.7798", "rs_ohm = -0.7798"))
    with pytest.raises(coil.CoilDataError, match="rs_ohm"):
        coil.load(tmp_path / "negative.toml")
    (tmp_path / "short.toml").write_text(text.replace("[known]", "[unknown]"))
    with pytest.raises(coil.CoilDataError, match="known"):
        coil.load(tmp_path / "short.toml")


def test_emitted_netlist_matches_equations(tmp_path):
    data = reference()
    path = tmp_path / "coil.spice"
    path.write_text(coil.netlist(data["reference"], 0.0, 27.0))
    freq, z_sim = coil.simulate_differential(path, np.linspace(0.5e9, 8e9, 76))
    z_model = coil.differential_impedance(coil.y_parameters(freq, data["reference"]))
    assert np.max(np.abs(z_sim / z_model - 1)) < 1e-3
