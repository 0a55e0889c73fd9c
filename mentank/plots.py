# Datasheet plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import coil  # noqa: E402
from .measure import tuning  # noqa: E402
from .measure.waveform import MeasureError, envelope, read_table  # noqa: E402



def wakeup_plot(folder, out):
    time, columns = read_table(Path(folder) / "wakeup.txt", ("vdiff", "en", "ready", "arm"))
    peak_times, peaks = envelope(time, columns["vdiff"])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(peak_times * 1e9, peaks, color="tab:blue")
    axes[0].set_ylabel("swing (V peak)")
    for name, offset in (("en", 0), ("arm", 1.5), ("ready", 3)):
        axes[1].plot(time * 1e9, columns[name] + offset, label=name)
    axes[1].set_ylabel("logic (offset)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="center right", fontsize=8)
    figure.suptitle("Wake-up at tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def tuning_plot(folder, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for code in tuning.CODES:
        voltages = sorted(millivolt for point_code, millivolt in tuning.points() if point_code == code)
        points = []
        for millivolt in voltages:
            time, columns = read_table(Path(folder) / tuning.point_name(code, millivolt), ("vdiff",))
            frequency, _ = tuning.frequency_and_swing(time, columns["vdiff"])
            points.append(frequency / 1e6)
        axis.plot(np.array(voltages) / 1e3, points, marker="o", label=f"code {code}")
    axis.axhspan(2300, 2500, color="0.9")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("tank frequency (MHz)")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Tuning at tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def coil_plot(data_path, out):
    data = coil.load(data_path)
    freq = np.linspace(0.5e9, 8e9, 300)
    reference = coil.differential_impedance(coil.y_parameters(freq, data["reference"]))
    sweep = coil.frequencies(data["sweep"])
    fitted = coil.fit(sweep, coil.y_parameters(sweep, data["reference"]), data["sweep"]["low_stop_hz"])
    model = coil.differential_impedance(coil.y_parameters(freq, fitted))
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    axes[0].plot(freq / 1e9, coil.inductance(freq, reference) * 1e9, label="reference")
    axes[0].plot(freq / 1e9, coil.inductance(freq, model) * 1e9, "--", label="fit")
    axes[0].set_ylabel("L (nH)")
    axes[1].plot(freq / 1e9, coil.quality(reference), label="reference")
    axes[1].plot(freq / 1e9, coil.quality(model), "--", label="fit")
    axes[1].set_ylabel("Q")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.legend(fontsize=8)
    figure.suptitle("Coil, differential", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def phase_noise_plot(tables, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for path in tables:
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: {error}") from None
        if data.shape[1] != 4 or len(data) < 3:
            raise MeasureError(f"{path}: expected offset, Leeson, FM and total columns")
        corner = Path(path).stem.removeprefix("phase_noise_")
        line, = axis.semilogx(data[:, 0], data[:, 3], label=f"{corner} total")
        axis.semilogx(data[:, 0], data[:, 2], ":", color=line.get_color(), label=f"{corner} gate FM")
    axis.axhline(-108, color="0.5", linewidth=0.8)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Phase noise, model from .noise of the extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from run folders")
    parser.add_argument("--wakeup", help="run folder of a wakeup bench run")
    parser.add_argument("--tuning", help="run folder of a tuning bench run")
    parser.add_argument("--phase-noise", nargs="+", help="phase-noise tables that the model bench writes")
    parser.add_argument("--data", default="data/coil_reference.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not (args.wakeup and args.tuning) and not args.phase_noise:
        parser.error("give --wakeup and --tuning, or --phase-noise")
    try:
        if args.wakeup and args.tuning:
            print("plots: wake-up")
            wakeup_plot(args.wakeup, out / "wakeup_tt.png")
            print("plots: tuning")
            tuning_plot(args.tuning, out / "tuning_tt.png")
            print("plots: coil")
            coil_plot(args.data, out / "coil_fit.png")
        if args.phase_noise:
            print("plots: phase noise")
            phase_noise_plot(args.phase_noise, out / "phase_noise.png")
    except (MeasureError, coil.CoilDataError, coil.CoilFitError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
