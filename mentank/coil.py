# Coil model and double-pi fit

import argparse
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import savgol_coeffs, savgol_filter

ELEMENTS = ("ls_h", "rs_ohm", "rk_ohm", "k", "cox_end_f", "rsi_end_ohm", "csi_end_f",
            "cox_mid_f", "rsi_mid_ohm", "csi_mid_f", "cp_f")
REPORT_FREQUENCY_HZ = 2.4e9
GIGA_RADIAN = 2 * np.pi * 1e9
LOW_BAND_POINTS = 5
PORT_OHM = 50.0
STEPS_PER_START = 400

# The specification's limits on the fitted coil against its data
INDUCTANCE_LIMIT_PCT = 3.0
Q_LIMIT_PCT = 10.0

# Noise smoothing: a cubic Savitzky-Golay window of a fifth of the points
SMOOTH_ORDER = 3
SMOOTH_SHARE = 0.2
SMOOTH_POINTS_MIN = 25

# Noise below this RMS of S is taken as this, the resolution of a good solver or analyser
NOISE_FLOOR = 1e-4

# The fit's residual, smoothed, may be this many times what noise alone leaves
STRUCTURE_LIMIT = 3.0
TWO_PORT_COLUMNS = 9


class CoilDataError(ValueError):
    pass


class CoilFitError(RuntimeError):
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
    sweep_keys = ("start_hz", "stop_hz", "points", "fit_start_hz", "fit_stop_hz", "low_stop_hz")
    for section, keys in (("metal", ("tc1_per_k", "tnom_c")), ("sweep", sweep_keys)):
        if not all(isinstance(data.get(section, {}).get(key), (int, float)) for key in keys):
            raise CoilDataError(f"{path}: [{section}] needs {', '.join(keys)}")
    return data


def frequencies(sweep):
    return np.geomspace(sweep["start_hz"], sweep["stop_hz"], int(sweep["points"]))


# Two-port data

def check_columns(path):
    """Refuse a two-port file whose data rows do not hold a frequency and four complex entries."""
    if path.suffix.lower() != ".s2p":
        return
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CoilDataError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("!")[0].split()
        if not words or words[0].startswith("#") or words[0].startswith("["):
            continue
        if len(words) != TWO_PORT_COLUMNS:
            raise CoilDataError(f"{path}:{number}: {len(words)} columns, and a two-port row needs "
                                f"{TWO_PORT_COLUMNS} (frequency and four complex S entries)")


def read_touchstone(path):
    """Frequencies and Y parameters of a two-port Touchstone file, through scikit-rf."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise CoilDataError(f"{path}: no such Touchstone file")
    check_columns(path)
    # scikit-rf raises many kinds of error on a garbled file, so every one is turned into a data error
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise CoilDataError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise CoilDataError(f"{path}: a {network.nports}-port file, and the coil needs a two-port")
    freq = np.asarray(network.f, dtype=float)
    y = np.asarray(network.y)
    if len(freq) < 2 or not np.all(np.diff(freq) > 0):
        raise CoilDataError(f"{path}: frequencies must rise and hold two points or more")
    if not np.all(np.isfinite(y)):
        raise CoilDataError(f"{path}: Y parameters are not finite at every frequency")
    return freq, y


def measured_data(settings, touchstone=None):
    """Frequencies, Y parameters and a label of the data to be fitted."""
    sweep = settings["sweep"]
    if touchstone is None:
        freq = frequencies(sweep)
        return freq, y_parameters(freq, settings["reference"]), "reference network"
    freq, y = read_touchstone(touchstone)
    if freq[0] > sweep["fit_start_hz"] or freq[-1] < sweep["fit_stop_hz"]:
        raise CoilDataError(f"{touchstone}: covers {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, "
                            f"short of the fit band {sweep['fit_start_hz'] / 1e9:g} to {sweep['fit_stop_hz'] / 1e9:g} GHz")
    return freq, y, f"Touchstone {touchstone}"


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


# Starting values

def low_band_regression(freq, y, stop_hz):
    """Series R and L of a half-winding and capacitance to the substrate, regressed in f^2 below stop_hz.

    The odd mode (Y11 - Y12) sees one half-winding with the centre at virtual ground, the even
    mode (Y11 + Y12) the shunt branches of one end and half of the centre.
    """
    low = freq <= stop_hz
    if low.sum() < LOW_BAND_POINTS:
        raise CoilDataError(f"the data holds {low.sum()} points below {stop_hz / 1e9:g} GHz, "
                            f"and the starting values need {LOW_BAND_POINTS} or more")
    x = freq[low] / 1e9
    odd = (y[low, 0, 0] + y[low, 1, 1] - y[low, 0, 1] - y[low, 1, 0]) / 2
    even = (y[low, 0, 0] + y[low, 1, 1] + y[low, 0, 1] + y[low, 1, 0]) / 2
    z_odd = 1 / odd
    constant_and_square = np.column_stack([np.ones_like(x), x ** 2])
    linear_and_cube = np.column_stack([x, x ** 3])

    # Re Z = r0 + r2 x^2, Im Z = (l0 x + l2 x^3) * 2 pi GHz, Im Y = (c0 x + c2 x^3) * 2 pi GHz
    r0, r2 = np.linalg.lstsq(constant_and_square, z_odd.real, rcond=None)[0]
    l0 = np.linalg.lstsq(linear_and_cube, z_odd.imag, rcond=None)[0][0] / GIGA_RADIAN
    c0 = np.linalg.lstsq(linear_and_cube, even.imag, rcond=None)[0][0] / GIGA_RADIAN
    g2 = np.linalg.lstsq(x[:, None] ** 2, even.real, rcond=None)[0][0]

    band = f"below {stop_hz / 1e9:g} GHz"
    if not l0 > 0:
        raise CoilFitError(f"the data shows no series inductance {band} ({l0 * 1e9:.3g} nH a half-winding)")
    if not r0 > 0:
        raise CoilFitError(f"the data shows a series resistance of {r0:.3g} ohm {band}, which no passive double-pi has")
    if not c0 > 0:
        raise CoilFitError(f"the data shows no capacitance to the substrate {band} ({c0 * 1e15:.3g} fF)")
    return {"r0": float(r0), "r2": float(r2), "l0": float(l0), "c0": float(c0), "g2": float(g2)}


def starting_points(low):
    """A grid of starts over the loop's corner frequency and the oxide's split between ends and centre."""
    ls, rs, c0 = low["l0"], low["r0"], low["c0"]
    rsi = low["g2"] / (GIGA_RADIAN * c0) ** 2 if low["g2"] > 0 else 300.0
    starts = []
    for end_share in (0.25, 0.5, 0.75):
        for corner_hz in (1e9, 3e9, 10e9):
            rk = 2 * np.pi * corner_hz * ls

            # The loop adds r2 = (2 pi GHz k ls)^2 / rk to the series resistance at low frequency
            k = np.sqrt(max(low["r2"], 0.0) * rk) / (GIGA_RADIAN * ls)
            starts.append({
                "ls_h": ls, "rs_ohm": rs, "rk_ohm": rk, "k": float(np.clip(k, 0.05, 0.9)),
                "cox_end_f": end_share * c0, "rsi_end_ohm": rsi, "csi_end_f": end_share * c0 / 3,
                "cox_mid_f": 2 * (1 - end_share) * c0, "rsi_mid_ohm": rsi, "csi_mid_f": 2 * (1 - end_share) * c0 / 3,
                "cp_f": c0 / 6,
            })
    return starts


def bounds(low):
    ls, rs, c0 = low["l0"], low["r0"], low["c0"]
    lower = {"ls_h": ls / 3, "rs_ohm": rs / 3, "rk_ohm": 2 * np.pi * 0.1e9 * ls, "k": 0.01,
             "rsi_end_ohm": 1.0, "rsi_mid_ohm": 1.0}
    upper = {"ls_h": ls * 3, "rs_ohm": rs * 3, "rk_ohm": 2 * np.pi * 100e9 * ls, "k": 0.95,
             "rsi_end_ohm": 1e5, "rsi_mid_ohm": 1e5}
    for name in ("cox_end_f", "csi_end_f", "cox_mid_f", "csi_mid_f", "cp_f"):
        lower[name], upper[name] = c0 / 1000, c0 * 10
    return {name: (lower[name], upper[name]) for name in ELEMENTS}


# Fit

def admittance(s):
    """Y parameters of a stack of two-port S matrices in PORT_OHM."""
    unit = np.eye(2)
    return np.linalg.solve(unit + s, unit - s) / PORT_OHM


def scattering(y):
    """S parameters in PORT_OHM of a stack of two-port Y matrices."""
    unit = np.eye(2)
    return np.linalg.solve(unit + PORT_OHM * y, unit - PORT_OHM * y)


def misfit(freq, y, values):
    """RMS of the S error over every entry and frequency."""
    return float(np.sqrt(np.mean(np.abs(scattering(y_parameters(freq, values)) - scattering(y)) ** 2)))


def fit(freq, y, low_stop_hz):
    """Complex-curve least squares from a grid of starts, kept within bounds.

    Each start is fitted to every Y entry scaled by its own magnitude, which converges from far
    off. The best is then refined on S, where the noise of a solver or a measurement is even.
    """
    freq = np.asarray(freq, dtype=float)
    low = low_band_regression(freq, y, low_stop_hz)
    limits = bounds(low)
    lower = np.log([limits[name][0] for name in ELEMENTS])
    upper = np.log([limits[name][1] for name in ELEMENTS])
    centre, half = (upper + lower) / 2, (upper - lower) / 2
    scale = np.abs(y)
    s_data = scattering(y)

    # Levenberg-Marquardt runs on a sine map of the log values, which keeps every element inside
    # its bounds; it converged as often as the bounded trust-region solver here, in half the time.
    def element_values(mapped):
        return dict(zip(ELEMENTS, np.exp(centre + half * np.sin(mapped))))

    def y_residual(mapped):
        error = (y_parameters(freq, element_values(mapped)) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    def s_residual(mapped):
        error = scattering(y_parameters(freq, element_values(mapped))) - s_data
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    def solve(residual, mapped):
        return least_squares(residual, mapped, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                             max_nfev=STEPS_PER_START)

    # Fit Y from each start
    best = None
    for start in starting_points(low):
        first = np.log([start[name] for name in ELEMENTS])
        result = solve(y_residual, np.arcsin(np.clip((first - centre) / half, -0.999, 0.999)))
        if best is None or result.cost < best.cost:
            best = result

    # Refine on S
    refined = solve(s_residual, best.x)
    values = {name: float(value) for name, value in element_values(refined.x).items()}

    return values


# Judgement against the data

def savgol(values, window):
    return savgol_filter(values, window, SMOOTH_ORDER, axis=0, mode="interp")


def smooth(freq, y, z_model):
    """The data's differential impedance smoothed along frequency about a model, and the data's noise.

    Returns the smoothed differential impedance, the RMS noise of S that the window took out, and
    the window. Only the data's departure from the model's impedance is smoothed, in inductance and
    in resistance, so the window bends no curve of the coil itself, and any structure that the model
    lacks is kept. The residual of a Savitzky-Golay window is the noise less the part that the
    window follows, so its RMS is scaled up by 1 / sqrt(1 - h0), h0 being the window's centre weight.
    """
    points = len(freq)
    if points < SMOOTH_POINTS_MIN:
        raise CoilDataError(f"the data holds {points} points, and the noise estimate needs {SMOOTH_POINTS_MIN} or more")
    window = max(2 * SMOOTH_ORDER + 3, int(points * SMOOTH_SHARE) // 2 * 2 + 1)
    centre = savgol_coeffs(window, SMOOTH_ORDER)[window // 2]
    s = scattering(y)
    residual = s - (savgol(s.real, window) + 1j * savgol(s.imag, window))
    noise = float(np.sqrt(np.mean(np.abs(residual) ** 2) / (1 - centre)))
    omega = 2 * np.pi * np.asarray(freq)
    departure = differential_impedance(y) - z_model
    z_smooth = z_model + savgol(departure.real, window) + 1j * omega * savgol(departure.imag / omega, window)
    return z_smooth, noise, window


def structure_ratio(freq, y, values, noise, window):
    """RMS of the fit's S residual after smoothing, over what white noise of the estimated RMS leaves."""
    residual = scattering(y_parameters(freq, values)) - scattering(y)
    smoothed = savgol(residual.real, window) + 1j * savgol(residual.imag, window)
    centre = savgol_coeffs(window, SMOOTH_ORDER)[window // 2]
    return float(np.sqrt(np.mean(np.abs(smoothed) ** 2)) / (max(noise, NOISE_FLOOR) * np.sqrt(centre)))


def judge(freq, y, values, low, high):
    """Inductance and Q errors of the fit against the smoothed data in the band, and the residual's structure.

    Raises CoilFitError on a miss of either limit or on structure left in the residual.
    """
    freq = np.asarray(freq, dtype=float)
    z_fit = differential_impedance(y_parameters(freq, values))
    z_smooth, noise, window = smooth(freq, y, z_fit)
    l_error, q_error = band_errors_pct(freq, z_fit, z_smooth, low, high)
    ratio = structure_ratio(freq, y, values, noise, window)
    scale = float(np.sqrt(np.mean(np.abs(scattering(y)) ** 2)))
    print(f"coil: data noise {noise:.2e} RMS of S ({100 * noise / scale:.2f} % of its RMS), "
          f"smoothed over {window} points")
    print(f"coil: fit against the smoothed data from {low / 1e9:g} to {high / 1e9:g} GHz: "
          f"inductance {l_error:.2f} %, Q {q_error:.2f} %, residual structure {ratio:.2f} x noise")
    band = f"from {low / 1e9:g} to {high / 1e9:g} GHz"
    if not ratio <= STRUCTURE_LIMIT:
        raise CoilFitError(f"no double-pi fits the data: the fit's residual holds structure {ratio:.1f} times "
                           f"the data's noise (limit {STRUCTURE_LIMIT:g}), so the data has a part that no "
                           f"double-pi models")
    if not l_error <= INDUCTANCE_LIMIT_PCT:
        raise CoilFitError(f"no double-pi fits the data: inductance off by {l_error:.2f} % {band} "
                           f"(limit {INDUCTANCE_LIMIT_PCT:g} %)")
    if not q_error <= Q_LIMIT_PCT:
        raise CoilFitError(f"no double-pi fits the data: Q off by {q_error:.2f} % {band} (limit {Q_LIMIT_PCT:g} %)")
    return {"noise": noise, "inductance_error_pct": l_error, "q_error_pct": q_error, "structure": ratio}


def element_errors_pct(found, true):
    return {name: 100 * abs(found[name] / true[name] - 1) for name in ELEMENTS}


# Netlist

def netlist(values, tc1, tnom, settings_path, source):
    if tnom != 27:
        raise CoilDataError("the netlist's tc1 is written against ngspice's default tnom of 27 C")
    v = values
    lines = [
        "* Fitted coil, double-pi with transformer loops",
        f"* Generated by mentank/coil.py from {settings_path}; do not edit",
        f"* Data: {source}",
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
    return "\n".join(lines)


NETLIST_ELEMENTS = {
    "ls_h": ("Ls1", "Ls2", "Lk1", "Lk2"), "rs_ohm": ("Rs1", "Rs2"), "rk_ohm": ("Rk1", "Rk2"), "k": ("K1", "K2"),
    "cox_end_f": ("Cox_p", "Cox_n"), "rsi_end_ohm": ("Rsi_p", "Rsi_n"), "csi_end_f": ("Csi_p", "Csi_n"),
    "cox_mid_f": ("Cox_mid",), "rsi_mid_ohm": ("Rsi_mid",), "csi_mid_f": ("Csi_mid",), "cp_f": ("Cp",),
}


def read_netlist(path):
    """Element values, tc1 and data source of an emitted coil netlist."""
    if not Path(path).is_file():
        raise CoilDataError(f"{path}: no such netlist; run make coil")
    text = Path(path).read_text()
    devices = {device for names in NETLIST_ELEMENTS.values() for device in names}
    found, tc1, source = {}, set(), None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("* Data: "):
            source = line[len("* Data: "):].strip()
        if not line.strip() or line.startswith("*") or line.strip() in (".subckt coil p n sub", ".ends coil"):
            continue
        fields = line.split()
        if fields[-1].startswith("tc1="):
            tc1.add(fields.pop()[4:])
        try:
            if len(fields) != 4 or fields[0] not in devices or fields[0] in found:
                raise ValueError
            found[fields[0]] = float(fields[-1])
        except ValueError:
            raise CoilDataError(f"{path}:{number}: unexpected line '{line}'") from None
    if source is None:
        raise CoilDataError(f"{path}: names no data (no '* Data:' line)")
    values = {}
    for name, names in NETLIST_ELEMENTS.items():
        missing = [device for device in names if device not in found]
        if missing:
            raise CoilDataError(f"{path}: lacks {', '.join(missing)}")
        if len({found[device] for device in names}) != 1:
            raise CoilDataError(f"{path}: {', '.join(names)} differ, and the coil must be symmetric")
        values[name] = found[names[0]]
    if len(tc1) != 1:
        raise CoilDataError(f"{path}: the resistors carry {len(tc1)} values of tc1, expected one")
    return values, float(tc1.pop()), source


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


def print_values(label, values):
    print(f"coil: {label} " + " ".join(f"{name}={values[name]:.4e}" for name in ELEMENTS))


def build(settings_path, out_folder, touchstone=None):
    out = Path(out_folder)
    path = out / "coil.spice"
    settings = load(settings_path)
    sweep = settings["sweep"]
    freq, y, source = measured_data(settings, touchstone)
    print(f"coil: fitting {len(freq)} points of the {source}")
    values = fit(freq, y, sweep["low_stop_hz"])
    print_values("fitted", values)
    judge(freq, y, values, sweep["fit_start_hz"], sweep["fit_stop_hz"])

    # Replace the old netlist only now that the fit has passed
    text = netlist(values, settings["metal"]["tc1_per_k"], settings["metal"]["tnom_c"], settings_path, source)
    out.mkdir(parents=True, exist_ok=True)
    fresh = path.with_suffix(".spice.new")
    fresh.write_text(text)
    fresh.replace(path)
    print(f"coil: fitted netlist written to {path}")
    return path


def report(settings_path, netlist_path, out_folder):
    settings = load(settings_path)
    sweep = settings["sweep"]

    # Read the netlist that the benches include
    print(f"coil: reading {netlist_path}")
    values, tc1, source = read_netlist(netlist_path)
    print_values("netlist", values)
    if tc1 != settings["metal"]["tc1_per_k"]:
        raise CoilDataError(f"{netlist_path}: tc1={tc1:g}, the metal's is {settings['metal']['tc1_per_k']:g}")
    touchstone = source[len("Touchstone "):] if source.startswith("Touchstone ") else None
    if touchstone is None and source != "reference network":
        raise CoilDataError(f"{netlist_path}: names data '{source}', which is neither the reference network nor a Touchstone file")
    data_freq, data_y, _ = measured_data(settings, touchstone)
    print(f"coil: comparing with the {source}")

    # Simulate it against the data
    print("coil: simulating the netlist in ngspice")
    freq, z_fit = simulate_differential(netlist_path, np.linspace(0.1e9, 40e9, 3991))
    at = int(np.argmin(np.abs(freq - REPORT_FREQUENCY_HZ)))
    if abs(freq[at] - REPORT_FREQUENCY_HZ) > 1:
        raise RuntimeError("the sweep misses 2.4 GHz")
    if touchstone is None:
        z_ref = differential_impedance(y_parameters(freq, settings["reference"]))
        l_error, q_error = band_errors_pct(freq, z_fit, z_ref, sweep["fit_start_hz"], sweep["fit_stop_hz"])
    else:
        z_at_data = np.interp(data_freq, freq, z_fit.real) + 1j * np.interp(data_freq, freq, z_fit.imag)
        z_data, _, _ = smooth(data_freq, data_y, z_at_data)
        l_error, q_error = band_errors_pct(data_freq, z_at_data, z_data, sweep["fit_start_hz"], sweep["fit_stop_hz"])

    # Recover the network of known values through its own netlist
    print("coil: fitting the network of known values")
    known_freq = frequencies(sweep)
    recovered = fit(known_freq, y_parameters(known_freq, settings["known"]), sweep["low_stop_hz"])
    known_path = Path(out_folder) / "coil_known.spice"
    known_path.parent.mkdir(parents=True, exist_ok=True)
    known_path.write_text(netlist(recovered, settings["metal"]["tc1_per_k"], settings["metal"]["tnom_c"],
                                  settings_path, "known network"))
    recovered, _, _ = read_netlist(known_path)
    recovery = element_errors_pct(recovered, settings["known"])
    for name in ELEMENTS:
        print(f"coil: known {name} {settings['known'][name]:.4e} recovered {recovered[name]:.4e} ({recovery[name]:.3f} %)")

    print(f"inductance_error_pct = {l_error:.4f}")
    print(f"q_error_pct = {q_error:.4f}")
    print(f"recovery_error_pct = {max(recovery.values()):.4f}")
    print(f"self_resonance_ghz = {self_resonance(freq, z_fit) / 1e9:.4f}")
    print(f"inductance_nh = {inductance(freq[at], z_fit[at]) * 1e9:.4f}")
    print(f"q = {quality(z_fit[at]):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the coil and write its netlist, or report on the netlist")
    parser.add_argument("command", choices=("build", "report"))
    parser.add_argument("--data", default="data/coil_reference.toml", help="settings and reference network")
    parser.add_argument("--touchstone", help="two-port .s2p to fit in place of the reference network (build)")
    parser.add_argument("--netlist", default="build/coil/coil.spice", help="netlist to report on (report)")
    parser.add_argument("--out", default="build/coil")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.data, args.out, args.touchstone)
        else:
            if args.touchstone:
                parser.error("report takes its data from the netlist's own '* Data:' line")
            report(args.data, args.netlist, args.out)
    except (CoilDataError, CoilFitError, RuntimeError) as error:
        print(f"coil: error: {error}; no netlist written, and any earlier one is left as it was"
              if args.command == "build" else f"coil: error: {error}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
