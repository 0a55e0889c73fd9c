# Output buffer figures

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import cputime
from .waveform import (MeasureError, crossings, final_value, first_crossing, mean_over, print_figures, read_table,
                       running_mean, settle_time)

ROOT = Path(__file__).resolve().parents[2]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRANSIENT_COLUMNS = ("bias", "en", "clk", "idd")
DECK_PARAMETERS = ("fin", "aside", "vcm")
BIAS_BAND_V = 0.020
FINAL_WINDOW_S = 5e-9
EDGE_WINDOW_S = 10e-9


def split_loop(netlist, cell="buffer", node="bias_p", copy="buffer_loop"):
    """The cell's subcircuit renamed, with a probe between node and the gates that it drives.

    Vloop runs from the gate side (x) to the node (y), Iloop feeds the gate side, and both rest at 0.
    In a netlist extracted with wire resistance the gates sit on pieces of the node (node__*); they
    move to the gate side too, which leaves the few ohms of wire between them out of the loop.
    """
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    stop = next((k for k in range(start, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if stop is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")

    body, gates = [], 0
    for line in lines[start + 1:stop]:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].lower().endswith("mos") \
                and (words[2] == node or words[2].startswith(node + "__")):
            words[2] = "loop_gate"
            line = " ".join(words)
            gates += 1
        body.append(line)
    if gates == 0:
        raise MeasureError(f"no transistor gate on {node} in {cell}")
    if not any(node in line.split()[1:] for line in body):
        raise MeasureError(f"nothing but gates on {node} in {cell}")
    head = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{copy}", lines[start].strip(), flags=re.IGNORECASE)
    probe = [f"Vloop loop_gate {node} dc 0 ac 0", "Iloop 0 loop_gate dc 0 ac 0"]
    return "\n".join([head, *body, *probe, f".ends {copy}", ""])


def return_ratio(vx, vy, iloop):
    """Tian's loop gain from the voltage run (vx, vy) and the current run (current through Vloop)."""
    voltage_gain = -vy / vx
    current_gain = iloop / (1 - iloop)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency at the first fall of |gain| through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1")
    below = np.where(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    share = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    at_crossover = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + np.degrees(at_crossover), crossover


def clock_shape(time, clk, vdd, start):
    """Worst 20-80% rise and fall times (the kit Liberty's slew thresholds), shortest low and high phases."""
    keep = time >= start
    time, clk = time[keep], clk[keep]
    low_level, mid, high_level = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    rises, falls = crossings(time, clk, mid, True), crossings(time, clk, mid, False)
    if len(rises) < 4 or len(falls) < 4:
        raise MeasureError("the clock does not toggle")

    def edge_times(rising):
        first = crossings(time, clk, low_level if rising else high_level, rising)
        last = crossings(time, clk, high_level if rising else low_level, rising)
        widths = []
        for begin in first:
            after = last[last > begin]
            if len(after):
                widths.append(after[0] - begin)
        return np.array(widths[1:-1] if len(widths) > 2 else widths)

    rise, fall = edge_times(True), edge_times(False)
    if len(rise) == 0 or len(fall) == 0:
        raise MeasureError("the clock does not swing from rail to rail")
    lows = [rises[rises > t][0] - t for t in falls if np.any(rises > t)]
    highs = [falls[falls > t][0] - t for t in rises if np.any(falls > t)]
    return rise.max(), fall.max(), min(lows), min(highs)


def transient_figures(time, columns, vdd, period):
    t_en = first_crossing(time, columns["en"], vdd / 2, what="buf_en")
    # Average the off current over whole drive periods, which cancels the tank's coupled current
    off_end = 0.9 * t_en
    off = (time > off_end - np.floor(0.7 * t_en / period) * period) & (time <= off_end)
    if off.sum() < 4 or 0.7 * t_en < period:
        raise MeasureError("too few points before enable")
    off_current = mean_over(time, columns["idd"], time[off][0], time[off][-1])

    mean_times, bias = running_mean(time, columns["bias"], period)
    final_bias = final_value(mean_times, bias, FINAL_WINDOW_S)
    after = mean_times >= t_en
    t_settle = settle_time(mean_times[after], bias[after], final_bias, BIAS_BAND_V / abs(final_bias))

    end = time[-1]
    cycles = np.floor(EDGE_WINDOW_S / period) * period
    window = time >= end - cycles
    active = mean_over(time, columns["idd"], time[window][0], time[window][-1])
    rise, fall, low, high = clock_shape(time, columns["clk"], vdd, end - EDGE_WINDOW_S)
    return {
        "settle_ns": (t_settle - t_en) * 1e9,
        "bias_v": final_bias,
        "active_mw": active * vdd * 1e3,
        "off_ua": off_current * 1e6,
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "low_ns": low * 1e9,
        "high_ns": high * 1e9,
    }


def loop_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.shape[0] < 10 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    margin, crossover = phase_margin(frequency, gain)
    return {
        "phase_margin_deg": margin,
        "crossover_mhz": crossover / 1e6,
        "loop_gain_low": float(np.abs(gain[0])),
    }


def compose(deck, folder, includes, overrides=None):
    """A runnable copy of a bench deck: its title, then the includes, then the rest.

    overrides replace the values of parameters that the deck's .param lines already give.
    """
    text = Path(deck).read_text().splitlines()
    for name, value in (overrides or {}).items():
        pattern = re.compile(rf"(^\.param\b.*\b{name}=)(\S+)", re.IGNORECASE)
        text = [pattern.sub(lambda found: found.group(1) + value, line) for line in text]
    lines = [text[0], *[f".include {name}" for name in includes], *text[1:]]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(lines) + "\n")
    return target


def simulate(deck, folder):
    log = Path(folder) / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE) \
            or "timestep too small" in text:
        raise MeasureError(f"ngspice failed on {deck.name}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate and measure the output buffer")
    parser.add_argument("folder")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "buffer.sp"))
    parser.add_argument("--loop-deck", default=str(ROOT / "benches" / "buffer_loop.sp"))
    parser.add_argument("--mhz", type=float, default=2500.0)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        stdcell = Path(os.environ["PDK_ROOT"]) / STDCELL
        stimulus = ROOT / "benches" / "stimulus.inc"

        # Write the probed copy of the cell
        (folder / "buffer_loop.spice").write_text(split_loop(Path(netlist).read_text()))

        # Run the transient and the loop gain
        common = [header, netlist, str(stdcell), str(stimulus)]
        overrides = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in DECK_PARAMETERS
                     if f"SIGNOFF_{name.upper()}" in os.environ}
        print("buffer: transient", file=sys.stderr)
        simulate(compose(args.deck, folder, common, overrides), folder)
        print("buffer: loop gain", file=sys.stderr)
        simulate(compose(args.loop_deck, folder, [*common, "buffer_loop.spice"], overrides), folder)

        # Measure
        time, columns = read_table(folder / "buffer_tran.txt", TRANSIENT_COLUMNS)
        found = transient_figures(time, columns, vdd, 1e-6 / args.mhz)
        found.update(loop_figures(folder / "buffer_loop.txt"))
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"buffer: error: {error}", file=sys.stderr)
        return 1
    print(cputime.line(cputime.child_seconds()), file=sys.stderr)
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
