# Single wake-up run

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure.waveform import MeasureError, envelope, first_crossing, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(8)
VTUNE_LOW_V, VTUNE_HIGH_V = 0.2, 1.0
READY_LIMIT_NS = 150
SHOWN = (("ready_ns", "ready after enable", "ns"), ("final_swing_v", "final swing", "V peak"),
         ("final_mhz", "final frequency", "MHz"))


class UsageError(ValueError):
    pass


def settings(code, vtune, corner):
    """The run's code, tuning voltage and corner, or a plain message naming the port's range."""
    try:
        code_value = int(code)
    except ValueError:
        raise UsageError(f"CODE={code!r}: the trim code must be a whole number from 0 to 7") from None
    if code_value not in CODES:
        raise UsageError(f"CODE={code}: the trim code must be a whole number from 0 to 7")
    try:
        vtune_value = float(vtune)
    except ValueError:
        raise UsageError(f"VTUNE={vtune!r}: the tuning voltage must be a number of volts from "
                         f"{VTUNE_LOW_V} to {VTUNE_HIGH_V}") from None
    if not VTUNE_LOW_V <= vtune_value <= VTUNE_HIGH_V:
        raise UsageError(f"VTUNE={vtune}: the tuning voltage must be from {VTUNE_LOW_V} to {VTUNE_HIGH_V} V, "
                         f"the range of the vtune port")
    if corner not in CORNERS:
        raise UsageError(f"CORNER={corner!r}: the corner must be one of {', '.join(CORNERS)}")
    return code_value, vtune_value, corner


def figures_of(post_log):
    """Figures that the wake-up measurement printed, as name = value lines."""
    if not post_log.is_file():
        raise MeasureError(f"{post_log} is missing, so the measurement did not run")
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", post_log.read_text(), re.M)}
    missing = [name for name, _, _ in SHOWN if name not in found]
    if missing:
        raise MeasureError(f"{post_log} holds no {', '.join(missing)}")
    return found


def missed_rows(sim_output):
    """Names of the rows that the simulation's summary gives as missed or not measured."""
    return re.findall(r"^row (\w+), (?:missed|not measured)", sim_output, re.M)


def pending_rows(path):
    keys = set()
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0].rsplit(":", 1)[-1])
    return keys


def plot(wave, ready_ns, title, out):
    time, columns = read_table(wave, ("vdiff", "en", "ready"))
    en_ns = 1e9 * first_crossing(time, columns["en"], columns["en"].max() / 2, what="en")
    peak_times, peaks = envelope(time, columns["vdiff"])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(peak_times * 1e9, peaks, color="tab:blue")
    axes[0].set_ylabel("swing (V peak)")
    for name, offset in (("en", 0), ("ready", 1.5)):
        axes[1].plot(time * 1e9, columns[name] + offset, label=name)
    for axis in axes:
        axis.axvline(ready_ns + en_ns, color="tab:green", linestyle="--")
        axis.axvline(READY_LIMIT_NS + en_ns, color="tab:red", linestyle=":")
    axes[0].text(ready_ns + en_ns, 0.05, " ready", color="tab:green", fontsize=8, transform=axes[0].get_xaxis_transform())
    axes[0].text(READY_LIMIT_NS + en_ns, 0.05, "150 ns limit ", color="tab:red", fontsize=8, ha="right",
                 transform=axes[0].get_xaxis_transform())
    axes[1].set_ylabel("logic (offset)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(0, max(time[-1] * 1e9, READY_LIMIT_NS + en_ns + 5))
    axes[1].legend(loc="center right", fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="one wake-up of the whole macro, with its figures and a plot")
    parser.add_argument("--code", default="4")
    parser.add_argument("--vtune", default="0.6")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="only check the settings")
    parser.add_argument("--config", default="signoff/mentank.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/wakeup")
    args = parser.parse_args(argv)
    try:
        code, vtune, corner = settings(args.code, args.vtune, args.corner)
    except UsageError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 2
    if args.check:
        return 0

    # Run the wake-up bench once, without mismatch
    out = Path(args.out)
    command = ["signoff", "sim", args.config, "wakeup", "--corner", corner, "--samples", "0",
               "--at", f"code={code}", "--at", f"vtune_v={vtune:g}", "--out", str(out)]
    print(f"wakeup: simulating code {code}, vtune {vtune:g} V at {corner} (about 14 minutes on one core)")
    print("wakeup: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)

    # Read the waveform and the figures
    runs = sorted(out.glob(f"spec/wakeup/{corner}*/wakeup.txt"))
    if len(runs) != 1:
        print(done.stdout[-3000:] + done.stderr[-3000:], file=sys.stderr)
        print(f"wakeup: error: the simulation left {len(runs)} waveforms in {out}/spec/wakeup, not one; "
              f"its log is {out}/sim.log", file=sys.stderr)
        return 1
    wave = runs[0]
    try:
        found = figures_of(wave.parent / "post.log")
        png = out / "wakeup.png"
        plot(wave, found["ready_ns"], f"Wake-up at {corner}, code {code}, vtune {vtune:g} V", png)
    except MeasureError as error:
        print(f"wakeup: error: {error}; the simulation's log is {out}/sim.log", file=sys.stderr)
        return 1
    for name, label, unit in SHOWN:
        print(f"wakeup: {label} {found[name]:.4g} {unit}")
    print(f"wakeup: waveform {wave}")
    print(f"wakeup: plot {png}")

    # Give signoff's word on each row, and which misses are known
    rows = re.findall(r"^row .*$", done.stdout, re.M)
    if not rows:
        print("wakeup: error: signoff judged no row of this run", file=sys.stderr)
        return 1
    for line in rows:
        print(f"wakeup: {line}")
    known = pending_rows(Path(args.pending))
    for name in missed_rows(done.stdout):
        note = "listed in signoff/pending" if name in known else "not in signoff/pending"
        print(f"wakeup: row {name} missed ({note})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
