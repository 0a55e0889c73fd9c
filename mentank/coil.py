# Coil model and double-pi fit

import argparse
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ELEMENTS = ("ls_h", "rs_ohm", "rk_ohm", "k", "cox_end_f", "rsi_end_ohm", "csi_end_f",
            "cox_mid_f", "rsi_mid_ohm", "csi_mid_f", "cp_f")
REPORT_FREQUENCY_HZ = 2.4e9


class CoilDataError(ValueError):
    pass


def load(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CoilDataError(f"{path}: {error}") from None
    for section in ("reference", "known"):
        table = data.get(section)
        if not isinstance(table, dict):
            raise CoilDataError(f"{path}: section [{section}] is missing")
        missing = [name for name in ELEMENTS if name not in table]
        if missing:
            raise CoilDataError(f"{path}: [{section}] lacks {', '.join(missing)}")
        bad = [name for name in ELEMENTS if not isinstance(table[name], (int, float)) or not table[name] > 0]
        if bad:
            raise CoilDataError(f"{path}: [{section}] has non-positive or non-numeric {', '.join(bad)}")
        if not table["k"] < 1:
            raise CoilDataError(f"{path}: [{section}] coupling k must be below 1")
    for section, keys in (("metal", ("tc1_per_k", "tnom_c")), ("sweep", ("start_hz", "stop_hz", "points", "fit_start_hz", "fit_stop_hz"))):
        if not all(isinstance(data.get(section, {}).get(key), (int, float)) for key in keys):
            raise CoilDataError(f"{path}: [{section}] needs {', '.join(keys)}")
    return data


def frequencies(sweep):
    return np.geomspace(sweep["start_hz"], sweep["stop_hz"], int(sweep["points"]))


# Network equations

def series_impedance(omega, v):
    loop = v["ls_h"]
    mutual = v["k"] * loop
    return v["rs_ohm"] + 1j * omega * v["ls_h"] + (omega * mutual) ** 2 / (v["rk_ohm"] + 1j * omega * loop)


def shunt_admittance(omega, cox, rsi, csi):
    substrate = 1 / (1 / rsi + 1j * omega * csi)
    return 1 / (1 / (1j * omega * cox) + substrate)


def y_parameters(freq, v):
    """Two-port Y of the double-pi, ports p and n against the substrate, the centre node eliminated."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    ys = 1 / series_impedance(omega, v)
    y_end = shunt_admittance(omega, v["cox_end_f"], v["rsi_end_ohm"], v["csi_end_f"])
    y_mid = shunt_admittance(omega, v["cox_mid_f"], v["rsi_mid_ohm"], v["csi_mid_f"])
    y_cp = 1j * omega * v["cp_f"]
    y_centre = 2 * ys + y_mid
    diagonal = ys + y_end + y_cp - ys * ys / y_centre
    across = -y_cp - ys * ys / y_centre
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = diagonal
    y[:, 0, 1] = y[:, 1, 0] = across
    return y


def differential_impedance(y):
    total = y[:, 0, 0] + y[:, 1, 1] + y[:, 0, 1] + y[:, 1, 0]
    determinant = y[:, 0, 0] * y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0]
    return total / determinant


def inductance(freq, z):
    return z.imag / (2 * np.pi * np.asarray(freq))


def quality(z):
    return z.imag / z.real


def self_resonance(freq, z):
    """First frequency where the differential reactance turns capacitive, by linear interpolation."""
    freq = np.asarray(freq)
    turns = np.where((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    if not len(turns):
        return float("nan")
    i = turns[0]
    return float(freq[i] - z.imag[i] * (freq[i + 1] - freq[i]) / (z.imag[i + 1] - z.imag[i]))


# Fit

def initial_estimate(freq, y):
    """Starting values read off the data alone: low-frequency L and R, shunt capacitance, resonance."""
    z = differential_impedance(y)
    low = 0
    ls = inductance(freq[low], z[low]) / 2
    rs = z.real[low] / 2
    shunt = y[low, 0, 0] + y[low, 0, 1]
    c_ground = shunt.imag / (2 * np.pi * freq[low])
    srf = self_resonance(freq, z)
    c_total = 1 / ((2 * np.pi * srf) ** 2 * 2 * ls) if np.isfinite(srf) else c_ground
    return {"ls_h": ls, "rs_ohm": rs, "rk_ohm": 10 * rs, "k": 0.3,
            "cox_end_f": c_ground / 2, "rsi_end_ohm": 500.0, "csi_end_f": c_ground / 6,
            "cox_mid_f": c_ground, "rsi_mid_ohm": 500.0, "csi_mid_f": c_ground / 3,
            "cp_f": max(c_total - c_ground / 2, c_ground / 10)}


def fit(freq, y, start=None):
    """Complex-curve least squares on every Y entry, each scaled by its own magnitude."""
    start = start or initial_estimate(freq, y)
    scale = np.abs(y)

    def residual(log_values):
        values = dict(zip(ELEMENTS, np.exp(log_values)))
        values["k"] = min(values["k"], 0.999)
        error = (y_parameters(freq, values) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    first = np.log([start[name] for name in ELEMENTS])
    result = least_squares(residual, first, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=20000)
    if not result.success:
        raise RuntimeError(f"coil fit did not converge: {result.message}")
    return dict(zip(ELEMENTS, np.exp(result.x).tolist()))


def element_errors_pct(found, true):
    return {name: 100 * abs(found[name] / true[name] - 1) for name in ELEMENTS}


# Netlist

def netlist(values, tc1, tnom):
    v = values
    lines = [
        "* Fitted coil, double-pi with transformer loops",
        "* Generated by mentank/coil.py from data/coil_reference.toml; do not edit",
        ".subckt coil p n sub",
    ]
    for half, (left, right) in enumerate((("p", "mid"), ("mid", "n")), start=1):
        lines += [
            f"Ls{half} {left} w{half} {v['ls_h']:.6e}",
            f"Rs{half} w{half} {right} {v['rs_ohm']:.6e} tc1={tc1:g}",
            f"Lk{half} loop{half} sub {v['ls_h']:.6e}",
            f"Rk{half} loop{half} sub {v['rk_ohm']:.6e} tc1={tc1:g}",
            f"K{half} Ls{half} Lk{half} {v['k']:.6f}",
        ]
    for node, kind in (("p", "end"), ("n", "end"), ("mid", "mid")):
        lines += [
            f"Cox_{node} {node} si_{node} {v[f'cox_{kind}_f']:.6e}",
            f"Rsi_{node} si_{node} sub {v[f'rsi_{kind}_ohm']:.6e}",
            f"Csi_{node} si_{node} sub {v[f'csi_{kind}_f']:.6e}",
        ]
    lines += [f"Cp p n {v['cp_f']:.6e}", ".ends coil", ""]
    if tnom != 27:
        raise CoilDataError("the netlist's tc1 is written against ngspice's default tnom of 27 C")
    return "\n".join(lines)


def simulate_differential(netlist_path, freq):
    """ngspice .ac of the emitted netlist: differential impedance seen between p and n."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "zd.txt"
        deck = "\n".join([
            "* coil differential impedance",
            f".include {Path(netlist_path).resolve()}",
            "xcoil p n 0 coil",
            "Rdc p 0 1e12",
            "Rdcn n 0 1e12",
            "Iin n p dc 0 ac 1",
            f".ac lin {len(freq)} {freq[0]:.6e} {freq[-1]:.6e}",
            ".control",
            "set num_threads=1",
            "run",
            f"wrdata {out} v(p,n)",
            ".endc",
            ".end",
            "",
        ])
        (Path(folder) / "coil.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed on the coil netlist:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        table = np.loadtxt(out)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def band_errors_pct(freq, z_fit, z_ref, low, high):
    band = (freq >= low) & (freq <= high)
    if not band.any():
        raise CoilDataError("the fit band holds no frequency point")
    l_error = np.max(np.abs(inductance(freq[band], z_fit[band]) / inductance(freq[band], z_ref[band]) - 1)) * 100
    q_error = np.max(np.abs(quality(z_fit[band]) / quality(z_ref[band]) - 1)) * 100
    return float(l_error), float(q_error)


def build(data_path, out_folder):
    data = load(data_path)
    freq = frequencies(data["sweep"])
    values = fit(freq, y_parameters(freq, data["reference"]))
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "coil.spice"
    path.write_text(netlist(values, data["metal"]["tc1_per_k"], data["metal"]["tnom_c"]))
    print(f"coil: fitted netlist written to {path}")
    return data, values, path


def report(data_path, out_folder):
    data, values, path = build(data_path, out_folder)
    sweep = data["sweep"]
    print("coil: simulating the emitted netlist in ngspice")
    freq, z_fit = simulate_differential(path, np.linspace(0.1e9, 40e9, 3991))
    z_ref = differential_impedance(y_parameters(freq, data["reference"]))
    l_error, q_error = band_errors_pct(freq, z_fit, z_ref, sweep["fit_start_hz"], sweep["fit_stop_hz"])
    at = int(np.argmin(np.abs(freq - REPORT_FREQUENCY_HZ)))
    if abs(freq[at] - REPORT_FREQUENCY_HZ) > 1:
        raise RuntimeError("the sweep misses 2.4 GHz")

    print("coil: fitting the network of known values")
    known_freq = frequencies(sweep)
    recovered = fit(known_freq, y_parameters(known_freq, data["known"]))
    recovery = element_errors_pct(recovered, data["known"])
    for name in ELEMENTS:
        print(f"coil: known {name} {data['known'][name]:.4e} recovered {recovered[name]:.4e} ({recovery[name]:.3f} %)")

    print(f"inductance_error_pct = {l_error:.4f}")
    print(f"q_error_pct = {q_error:.4f}")
    print(f"recovery_error_pct = {max(recovery.values()):.4f}")
    print(f"self_resonance_ghz = {self_resonance(freq, z_fit) / 1e9:.4f}")
    print(f"inductance_nh = {inductance(freq[at], z_fit[at]) * 1e9:.4f}")
    print(f"q = {quality(z_fit[at]):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the coil and write its netlist")
    parser.add_argument("command", choices=("build", "report"))
    parser.add_argument("--data", default="data/coil_reference.toml")
    parser.add_argument("--out", default="build/coil")
    args = parser.parse_args(argv)
    try:
        (build if args.command == "build" else report)(args.data, args.out)
    except (CoilDataError, RuntimeError) as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
