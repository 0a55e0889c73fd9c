# Tuning gain and varactor Q

import argparse
import sys
from pathlib import Path

import numpy as np

from .tuning import WINDOW_S, frequency_and_swing, largest_rise
from .waveform import MeasureError, print_figures, read_table

CODES = (0, 7)
TUNE_MV = (200, 400, 600, 800, 1000)
Q_MV = tuple(range(200, 1001, 50))
Q_FREQUENCY_HZ = 2.4e9
Q_FILE = "varactor_y.txt"


def point_name(code, millivolt):
    return f"gain_c{code}_v{millivolt}.txt"


def code_frequencies(folder, code, window=WINDOW_S):
    """Frequency at each tuning voltage of one code, in TUNE_MV order."""
    frequencies = []
    for millivolt in TUNE_MV:
        path = Path(folder) / point_name(code, millivolt)
        time, columns = read_table(path, ["vdiff"])
        try:
            frequency, _ = frequency_and_swing(time, columns["vdiff"], window)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        frequencies.append(frequency)
    return frequencies


def varactor_q(path):
    """Q of the varactor at each tuning voltage, from its admittance Y seen at the gate.

    Q = Im(Y) / Re(Y), with Y the gate current over the gate voltage at 2.4 GHz while D, S and B
    sit on vtune. Returns the tuning voltages (V), Q and the capacitance Im(Y) / omega (F)."""
    tune, columns = read_table(path, ["yre", "yim"])
    expected = np.array(Q_MV) / 1e3
    if len(tune) != len(expected) or not np.allclose(tune, expected, atol=1e-6):
        raise MeasureError(f"{Path(path).name}: tuning voltages are not 0.2 to 1.0 V in 0.05 V steps")
    conductance, susceptance = columns["yre"], columns["yim"]
    if np.any(conductance <= 0) or np.any(susceptance <= 0):
        raise MeasureError(f"{Path(path).name}: the admittance is not that of a lossy capacitor")
    return tune, susceptance / conductance, susceptance / (2 * np.pi * Q_FREQUENCY_HZ)


def figures(folder, window=WINDOW_S):
    folder = Path(folder)
    found, rises = {}, []
    span_v = (TUNE_MV[-1] - TUNE_MV[0]) / 1e3
    for code in CODES:
        frequencies = code_frequencies(folder, code, window)
        rises.append(largest_rise(frequencies))
        found[f"code{code}_gain_mhz_per_v"] = (frequencies[0] - frequencies[-1]) / span_v / 1e6
    found["reverse_mhz"] = max(rises) / 1e6

    tune, quality, capacitance = varactor_q(folder / Q_FILE)
    worst = int(np.argmin(quality))
    found["varactor_q_min"] = float(quality[worst])
    found["varactor_q_min_at_mv"] = float(round(tune[worst] * 1e3))
    found["varactor_low_ff"] = float(capacitance[0] * 1e15)
    found["varactor_high_ff"] = float(capacitance[-1] * 1e15)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning gain, monotonicity and varactor Q from the tuning gain bench")
    parser.add_argument("folder")
    parser.add_argument("--window-ns", type=float, default=WINDOW_S * 1e9)
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder, args.window_ns * 1e-9)
    except MeasureError as error:
        print(f"tuning_gain: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
