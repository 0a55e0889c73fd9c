# Coil model and fit

import re
from pathlib import Path

import numpy as np
import pytest

from mentank import coil

DATA = "data/coil_reference.toml"
PORT_OHM = 50.0


def reference():
    return coil.load(DATA)


def scattering(y):
    """S from Y entry by entry, written out as in the usual conversion table."""
    y0 = 1 / PORT_OHM
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    delta = (y11 + y0) * (y22 + y0) - y12 * y21
    s = np.empty_like(y)
    s[:, 0, 0] = ((y0 - y11) * (y0 + y22) + y12 * y21) / delta
    s[:, 0, 1] = -2 * y12 * y0 / delta
    s[:, 1, 0] = -2 * y21 * y0 / delta
    s[:, 1, 1] = ((y0 + y11) * (y0 - y22) + y12 * y21) / delta
    return s


def write_touchstone(path, freq, y, what, noise=0.0, seed=1):
    """Write a two-port file in RI form; noise is complex Gaussian, RMS relative to each S entry."""
    s = scattering(y)
    if noise:
        rng = np.random.default_rng(seed)
        s = s * (1 + noise * (rng.standard_normal(s.shape) + 1j * rng.standard_normal(s.shape)) / np.sqrt(2))
    lines = [f"! Generated at run time by tests/test_coil.py: {what}", f"# GHz S RI R {PORT_OHM:g}"]
    for f, entry in zip(freq, s):
        pairs = (entry[0, 0], entry[1, 0], entry[0, 1], entry[1, 1])
        lines.append(f"{f / 1e9:.9g} " + " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in pairs))
    path.write_text("\n".join(lines) + "\n")
    return path


def band_errors(values, truth, low=0.5e9, high=8e9):
    freq = np.linspace(low, high, 151)
    z_fit = coil.differential_impedance(coil.y_parameters(freq, values))
    z_true = coil.differential_impedance(coil.y_parameters(freq, truth))
    return coil.band_errors_pct(freq, z_fit, z_true, low, high)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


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


def test_low_band_regression_gives_starting_values():
    data = reference()
    freq = coil.frequencies(data["sweep"])
    low = coil.low_band_regression(freq, coil.y_parameters(freq, data["reference"]), data["sweep"]["low_stop_hz"])
    truth = data["reference"]
    print(f"regressed: L {low['l0']:.4e} H, R {low['r0']:.4f} ohm, C {low['c0']:.4e} F")
    assert low["l0"] == pytest.approx(truth["ls_h"], rel=0.03)
    assert low["r0"] == pytest.approx(truth["rs_ohm"], rel=0.10)
    # Even mode at low frequency: one end's oxide and half the centre's
    assert low["c0"] == pytest.approx(truth["cox_end_f"] + truth["cox_mid_f"] / 2, rel=0.03)


def test_fit_recovers_known_values():
    data = reference()
    freq = coil.frequencies(data["sweep"])
    found = coil.fit(freq, coil.y_parameters(freq, data["known"]), data["sweep"]["low_stop_hz"])
    errors = coil.element_errors_pct(found, data["known"])
    print(f"largest element error {max(errors.values()):.2e} %")
    assert max(errors.values()) < 2


def test_touchstone_known_answer(tmp_path):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    y = coil.y_parameters(freq, data["known"])
    path = write_touchstone(tmp_path / "known.s2p", freq, y, "network of known values")

    # Read back
    read_freq, read_y = coil.read_touchstone(path)
    assert np.allclose(read_freq, freq, rtol=1e-8)
    assert np.max(np.abs(read_y / y - 1)) < 1e-6

    # Fit
    print("fitting the known network from its Touchstone file")
    found = coil.fit(read_freq, read_y, data["sweep"]["low_stop_hz"])
    errors = coil.element_errors_pct(found, data["known"])
    print(f"largest element error {max(errors.values()):.2e} %")
    assert max(errors.values()) < 2


@pytest.mark.parametrize("network", ["reference", "known"])
def test_noisy_touchstone_within_limits(tmp_path, network):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    truth = data[network]
    path = write_touchstone(tmp_path / "noisy.s2p", freq, coil.y_parameters(freq, truth),
                            f"{network} network with 0.5 % complex noise, seed 1", noise=0.005, seed=1)
    read_freq, read_y = coil.read_touchstone(path)
    found = coil.fit(read_freq, read_y, data["sweep"]["low_stop_hz"])
    l_error, q_error = band_errors(found, truth)
    missed = coil.misfit(read_freq, read_y, found)
    print(f"{network}: inductance {l_error:.3f} %, Q {q_error:.3f} %, misfit {missed:.5f}")

    # The noise must be there for the case to mean anything
    assert missed > 0.001
    assert l_error <= 3
    assert q_error <= 10


# Double-pi networks of the project's own, apart from the reference and the known network
HELD_APART = {
    "wide": {"ls_h": 1.25e-9, "rs_ohm": 0.95, "rk_ohm": 14.0, "k": 0.25, "cox_end_f": 48e-15,
             "rsi_end_ohm": 520.0, "csi_end_f": 14e-15, "cox_mid_f": 70e-15, "rsi_mid_ohm": 380.0,
             "csi_mid_f": 20e-15, "cp_f": 15e-15},
    "narrow": {"ls_h": 0.85e-9, "rs_ohm": 0.55, "rk_ohm": 9.0, "k": 0.35, "cox_end_f": 32e-15,
               "rsi_end_ohm": 350.0, "csi_end_f": 10e-15, "cox_mid_f": 45e-15, "rsi_mid_ohm": 260.0,
               "csi_mid_f": 14e-15, "cp_f": 9e-15},
}
CASES = Path(__file__).parent / "cases"


def noisy(values, noise, seed):
    """Complex Gaussian noise, RMS relative to each entry of values."""
    rng = np.random.default_rng(seed)
    return values * (1 + noise * (rng.standard_normal(values.shape) + 1j * rng.standard_normal(values.shape)) / np.sqrt(2))


def case_file(name, freq, y, what, noise=0.0, seed=1):
    """Write a Touchstone case into tests/cases; the same seed gives the same file every run."""
    return write_touchstone(CASES / name, freq, y, what, noise=noise, seed=seed)


def build_over_stale(path, out, capsys):
    """Run the build on path over an earlier netlist; return its exit status, messages and the netlist text."""
    out.mkdir(exist_ok=True)
    stale = out / "coil.spice"
    stale.write_text("* an earlier netlist\n")
    status = coil.main(["build", "--touchstone", str(path), "--out", str(out)])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.out + captured.err)
    return status, captured, stale.read_text()


def test_noisy_y_data_passes(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    truth = HELD_APART["wide"]
    path = case_file("coil_noisy_y.s2p", freq, noisy(coil.y_parameters(freq, truth), 0.01, 11),
                     "network 'wide' with 1 % complex noise on each Y entry, seed 11")
    status, captured, text = build_over_stale(path, tmp_path, capsys)
    assert status == 0
    assert "data noise" in captured.out

    # The netlist is close to the network, not only to the noisy data
    values, _, _ = coil.read_netlist(tmp_path / "coil.spice")
    l_error, q_error = band_errors(values, truth)
    print(f"against the network: inductance {l_error:.2f} %, Q {q_error:.2f} %")
    assert l_error <= 3 and q_error <= 10


def test_noisy_s_data_passes(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    truth = HELD_APART["narrow"]
    path = case_file("coil_noisy_s.s2p", freq, coil.y_parameters(freq, truth),
                     "network 'narrow' with 1 % complex noise on each S entry, seed 12", noise=0.01, seed=12)
    status, captured, _ = build_over_stale(path, tmp_path, capsys)
    assert status == 0
    noise = float(re.search(r"data noise (\S+) RMS of S \((\S+) %", captured.out)[2])

    # The estimate must find the 1 % that was put in, not half or twice it
    assert 0.7 < noise < 1.4
    values, _, _ = coil.read_netlist(tmp_path / "coil.spice")
    l_error, q_error = band_errors(values, truth)
    print(f"against the network: inductance {l_error:.2f} %, Q {q_error:.2f} %")
    assert l_error <= 3 and q_error <= 10


def test_series_resonance_fails_and_keeps_the_old_netlist(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    omega = 2 * np.pi * freq

    # 100 ohm, 1 nH and 1.013 pF in series across the ports resonate at 5 GHz
    y = coil.y_parameters(freq, data["reference"])
    across = 1 / (100 + 1j * omega * 1e-9 + 1 / (1j * omega * 1.013e-12))
    y += across[:, None, None] * np.array([[1, -1], [-1, 1]])
    path = case_file("coil_resonance.s2p", freq, y, "reference network with 100 ohm, 5 GHz series resonance across the ports")
    status, captured, text = build_over_stale(path, tmp_path, capsys)
    assert status == 1
    assert "no double-pi fits the data" in captured.err
    assert "structure" in captured.err
    assert text == "* an earlier netlist\n"
    assert not (tmp_path / "coil.spice.new").exists()


def test_netlist_not_written_when_no_double_pi_fits(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    omega = 2 * np.pi * freq

    # A series resonator across the ports puts a notch at 5 GHz
    y = coil.y_parameters(freq, data["reference"])
    across = 1 / (5 + 1j * omega * 1e-9 + 1 / (1j * omega * 1.013e-12))
    y += across[:, None, None] * np.array([[1, -1], [-1, 1]])
    path = write_touchstone(tmp_path / "notch.s2p", freq, y, "reference network with a 5 GHz series resonator across")
    status, captured, text = build_over_stale(path, tmp_path, capsys)
    assert status == 1
    assert "no double-pi fits the data" in captured.err
    assert text == "* an earlier netlist\n"


def test_wrong_column_count_fails(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    good = write_touchstone(tmp_path / "good.s2p", freq, coil.y_parameters(freq, data["reference"]), "")
    lines = good.read_text().splitlines()
    lines[0] = "! Generated by tests/test_coil.py: the reference network with the last column of row 5 cut off"
    lines[6] = lines[6].rsplit(" ", 1)[0]
    path = CASES / "coil_columns.s2p"
    path.write_text("\n".join(lines) + "\n")
    status, captured, text = build_over_stale(path, tmp_path, capsys)
    assert status == 1
    assert "8 columns" in captured.err and "needs 9" in captured.err
    assert text == "* an earlier netlist\n"


def test_active_and_capacitive_data_fail():
    data = reference()
    freq = coil.frequencies(data["sweep"])
    active = dict(data["reference"], rs_ohm=-0.78)
    with pytest.raises(coil.CoilFitError, match="no passive double-pi"):
        coil.fit(freq, coil.y_parameters(freq, active), data["sweep"]["low_stop_hz"])
    omega = 2 * np.pi * freq
    capacitor = (1j * omega * 1e-12)[:, None, None] * np.array([[1.01, -1], [-1, 1.01]])
    with pytest.raises(coil.CoilFitError, match="no series inductance"):
        coil.fit(freq, capacitor, data["sweep"]["low_stop_hz"])


GOOD_ROW = "1 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8"
GARBLED = {
    "words.s2p": "this is not a Touchstone file\n",
    "empty.s2p": "",
    "bad_number.s2p": f"# GHz S RI R 50\n{GOOD_ROW}\n2 0.1 0.2 0.3 x 0.5 0.6 0.7 0.8\n",
    "short_row.s2p": f"# GHz S RI R 50\n{GOOD_ROW}\n2 0.1 0.2 0.3 0.4 0.5 0.6 0.7\n",
    "one_port.s1p": "# GHz S RI R 50\n1 0.1 0.2\n2 0.1 0.2\n",
    "falling.s2p": f"# GHz S RI R 50\n2 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8\n{GOOD_ROW}\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_touchstone_fails(tmp_path, name):
    path = tmp_path / name
    path.write_text(GARBLED[name])
    with pytest.raises(coil.CoilDataError) as error:
        coil.read_touchstone(path)
    print(error.value)
    assert coil.main(["build", "--touchstone", str(path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "coil.spice").exists()


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(coil.CoilDataError, match="no such"):
        coil.read_touchstone(tmp_path / "none.s2p")
    assert coil.main(["build", "--touchstone", str(tmp_path / "none.s2p"), "--out", str(tmp_path)]) == 1


def test_touchstone_short_of_the_band_fails(tmp_path):
    data = reference()
    freq = np.geomspace(1e9, 4e9, 40)
    path = write_touchstone(tmp_path / "narrow.s2p", freq, coil.y_parameters(freq, data["reference"]), "1 to 4 GHz only")
    with pytest.raises(coil.CoilDataError, match="short of the fit band"):
        coil.measured_data(data, path)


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
    path.write_text(coil.netlist(data["reference"], 0.0, 27.0, DATA, "reference network"))
    freq, z_sim = coil.simulate_differential(path, np.linspace(0.5e9, 8e9, 76))
    z_model = coil.differential_impedance(coil.y_parameters(freq, data["reference"]))
    assert np.max(np.abs(z_sim / z_model - 1)) < 1e-3

    # Parse it back
    values, tc1, source = coil.read_netlist(path)
    assert coil.element_errors_pct(values, data["reference"])["ls_h"] < 1e-4
    assert max(coil.element_errors_pct(values, data["reference"]).values()) < 1e-4
    assert (tc1, source) == (0.0, "reference network")


def test_report_judges_the_emitted_netlist(tmp_path, capsys):
    out = tmp_path / "coil"
    assert coil.main(["build", "--out", str(out)]) == 0
    netlist = out / "coil.spice"
    assert coil.main(["report", "--netlist", str(netlist), "--out", str(tmp_path / "report")]) == 0
    found = figures(capsys.readouterr().out)
    print(found)
    assert found["inductance_error_pct"] < 0.1
    assert found["q_error_pct"] < 0.1
    assert found["recovery_error_pct"] < 2
    assert found["inductance_nh"] == pytest.approx(2.0, rel=0.02)
    assert found["self_resonance_ghz"] > 15

    # Ten percent more winding inductance in the file must show in the figures
    text = netlist.read_text()
    larger = re.sub(r"^(L[sk][12] \S+ \S+) (\S+)$", lambda m: f"{m[1]} {float(m[2]) * 1.1:.6e}", text, flags=re.M)
    assert larger != text
    netlist.write_text(larger)
    assert coil.main(["report", "--netlist", str(netlist), "--out", str(tmp_path / "report")]) == 0
    found = figures(capsys.readouterr().out)
    print(found)
    assert 9 < found["inductance_error_pct"] < 30
    assert found["inductance_nh"] == pytest.approx(2.2, rel=0.03)


def test_report_refuses_a_broken_netlist(tmp_path, capsys):
    out = tmp_path / "coil"
    assert coil.main(["build", "--out", str(out)]) == 0
    text = (out / "coil.spice").read_text()
    cases = {
        "missing": None,
        "asymmetric": re.sub(r"^(Ls2 \S+ \S+) \S+$", r"\1 2e-9", text, flags=re.M),
        "garbled": text.replace("Cp p n", "Cp p n 12x"),
        "no_source": text.replace("* Data: reference network\n", ""),
        "foreign_source": text.replace("* Data: reference network", "* Data: hand-typed values"),
        "other_tc1": text.replace("tc1=0.0039", "tc1=0", 1),
        "no_cp": "\n".join(line for line in text.splitlines() if not line.startswith("Cp ")),
    }
    for name, content in cases.items():
        path = tmp_path / f"{name}.spice"
        if content is not None:
            assert content != text, name
            path.write_text(content)
        assert coil.main(["report", "--netlist", str(path), "--out", str(tmp_path / "report")]) == 1, name
        message = capsys.readouterr().err.strip()
        with capsys.disabled():
            print(f"{name}: {message}")


def test_report_on_a_touchstone_fit(tmp_path, capsys):
    data = reference()
    freq = coil.frequencies(data["sweep"])
    path = write_touchstone(tmp_path / "reference.s2p", freq, coil.y_parameters(freq, data["reference"]),
                            "reference network")
    out = tmp_path / "coil"
    assert coil.main(["build", "--touchstone", str(path), "--out", str(out)]) == 0
    assert f"* Data: Touchstone {path}" in (out / "coil.spice").read_text()
    assert coil.main(["report", "--netlist", str(out / "coil.spice"), "--out", str(tmp_path / "report")]) == 0
    found = figures(capsys.readouterr().out)
    print(found)

    # The data is smoothed before it is compared, and the window bends clean data by a few tenths of a percent
    assert found["inductance_error_pct"] < 0.5
    assert found["q_error_pct"] < 1.0
