# Oscillator model: start-up and phase noise

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure.waveform import MeasureError, envelope, final_value, read_table

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
SWING_SHARE = 0.9
KICK_CHARGE_S = 1e-9
KICK_AMPS = 10e-6
KICK_EDGE_S = 50e-12
KICK_S = 1e-9
RUN_S = 80e-9
FINAL_WINDOW_S = 10e-9
SETTLED_SHARE = 0.02
SENSE_OHM = 1.0
MAX_STEP_S = 10e-12
ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class ModelError(RuntimeError):
    pass


# Growth and phase-noise equations

def tank_mode(freq, y_total):
    """Resonance, effective capacitance and net conductance of a differential admittance."""
    omega = 2 * np.pi * freq
    b = y_total.imag
    turns = np.where((b[:-1] < 0) & (b[1:] >= 0))[0]
    if not len(turns):
        raise ModelError("the tank admittance has no resonance in the sweep")
    i = turns[0]
    omega0 = omega[i] - b[i] * (omega[i + 1] - omega[i]) / (b[i + 1] - b[i])
    capacitance = 0.5 * (b[i + 1] - b[i]) / (omega[i + 1] - omega[i])
    conductance = float(np.interp(omega0, omega, y_total.real))
    return omega0 / (2 * np.pi), capacitance, conductance


def growth_rate(conductance, capacitance):
    """Envelope growth rate of a parallel tank: exp(sigma t), sigma = -G / 2C."""
    return -conductance / (2 * capacitance)


def kick_amplitude(frequency, capacitance, sigma, amps=KICK_AMPS, width=KICK_CHARGE_S, edge=KICK_EDGE_S):
    """Differential amplitude that a current pulse into one tank node leaves in the growing tank mode,
    referred to the start of the pulse.

    Half the pulse drives the differential mode. A mode that grows as exp((sigma + j w0) t) takes
    |I(sigma + j w0)| / C from it, where I(s) is the pulse's Laplace transform."""
    time = np.linspace(0, width + 2 * edge, 4001)
    current = amps * np.clip(np.minimum(time / edge, (width + 2 * edge - time) / edge), 0, 1)
    spectrum = np.trapezoid(current * np.exp(-(sigma + 2j * np.pi * frequency) * time), time)
    return abs(spectrum) / 2 / capacitance


def describing_conductance(amplitude, small_signal, limit_current):
    """Fundamental conductance of a cross-coupled pair that is linear (Gm) up to its current limit I."""
    ratio = limit_current / (small_signal * amplitude)
    if ratio >= 1:
        return small_signal
    return 2 * small_signal / np.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


def limit_current(small_signal, loss, final):
    """Pair current limit that balances the tank loss at the final amplitude."""
    low, high = 1e-6, 1.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if describing_conductance(final, small_signal, middle) > loss:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def startup_time(small_signal, loss, capacitance, start, final, share=SWING_SHARE, step=1e-12):
    """Time for the envelope, dA/dt = (G(A) - G_loss) A / 2C, to grow from start to share x final."""
    if small_signal <= loss:
        raise ModelError("the core does not overcome the tank loss")
    if not 0 < start < share * final:
        raise ModelError("the starting amplitude is not below the final one")
    current = limit_current(small_signal, loss, final)
    amplitude, time = start, 0.0
    while amplitude < share * final:
        rate = (describing_conductance(amplitude, small_signal, current) - loss) / (2 * capacitance)
        amplitude *= math.exp(rate * step)
        time += step
        if time > 1e-6:
            raise ModelError("the envelope does not reach its final value")
    return time


def phase_noise_dbc(noise_density, capacitance, amplitude, offset=OFFSET_HZ):
    """Leeson in tank terms: L = S_i / (4 C^2 (2 pi df)^2 A^2), S_i the total differential noise current."""
    return 10 * math.log10(noise_density / (4 * capacitance ** 2 * (2 * np.pi * offset) ** 2 * amplitude ** 2))


# Decks

def common_lines(header, netlist, vdd, tail_en="tail_en_src"):
    return [
        "* mentank model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'stimulus.inc'}",
        f".include {ROOT / 'build' / 'coil' / 'coil.spice'}",
        f"Vdd vdd 0 {vdd}",
        f"Vbench vbench 0 {vdd}",
        "xbias ibias vbench bench_ibias",
        f"xen tail_en {tail_en} bench_drive",
        "Vtrim0 trim0 0 0",
        "Vtrim1 trim1 0 0",
        f"Vtrim2 trim2 0 {vdd}",
        "Vtune tune_src 0 0.6",
        "Rtune tune_src vtune 1k",
        "xdut vdd 0 tankp tankn ibias tail_en trim0 trim1 trim2 vtune osc_core",
    ]


def ac_deck(header, netlist, vdd):
    return common_lines(header, netlist, vdd) + [
        f"Ven tail_en_src 0 {vdd}",
        "xcoil tankp tankn 0 coil",
        "Iac tankn tankp dc 0 ac 1",
        "xcoil_alone cp cn 0 coil",
        "Rcp cp 0 1e12",
        "Rcn cn 0 1e12",
        "Iac_coil cn cp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 2001 1.5e9 3.5e9",
        "let ztotal = v(tankp) - v(tankn)",
        "let zcoil = v(cp) - v(cn)",
        "wrdata model_ac.txt ztotal zcoil",
        ".endc",
        ".end",
    ]


def noise_deck(header, netlist, vdd):
    return common_lines(header, netlist, vdd) + [
        f"Ven tail_en_src 0 {vdd} ac 1",
        f"Rsense tankp tankn {SENSE_OHM} noisy=0",
        ".control",
        "set num_threads=1",
        "noise v(tankp,tankn) ven lin 801 1.5e9 3.5e9",
        "setplot noise1",
        "wrdata model_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def tran_deck(header, netlist, vdd, max_step=MAX_STEP_S):
    # The core starts biased and the kick comes 1 ns in. With a growth time constant well
    # under a nanosecond, a kick after enable would find the tank already grown from the
    # solver's picovolt residue.
    return common_lines(header, netlist, vdd) + [
        f"Ven tail_en_src 0 {vdd}",
        "xcoil tankp tankn 0 coil",
        f"xkick tankp tankn bench_kick kick_at={KICK_S}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn)",
        f"tran {max_step} {RUN_S} 0 {max_step}",
        "let vdiff = v(tankp) - v(tankn)",
        "wrdata model_tran.txt vdiff",
        ".endc",
        ".end",
    ]


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("errors: 0", ""):
        raise ModelError(f"ngspice failed on {deck.name}; see {name}.log")


def read_complex(path, columns):
    """Complex columns of an AC wrdata file (frequency, re, im per vector)."""
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3 * columns:
        raise ModelError(f"{path}: unexpected shape {table.shape}")
    freq = table[:, 0]
    return freq, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(columns)]


# Transistor start-up from the transient

def transistor_startup(time, vdiff):
    peak_times, peaks = envelope(time, vdiff)
    if len(peaks) < 8:
        raise ModelError("the core does not oscillate in the transient")
    final = final_value(peak_times, peaks, FINAL_WINDOW_S)
    earlier = final_value(peak_times[peak_times < time[-1] - FINAL_WINDOW_S],
                          peaks[peak_times < time[-1] - FINAL_WINDOW_S], FINAL_WINDOW_S)
    if abs(final / earlier - 1) > SETTLED_SHARE:
        raise ModelError(f"the swing has not settled by the end of the transient ({earlier:.3g} V, then {final:.3g} V)")
    reached = peak_times[(peaks >= SWING_SHARE * final) & (peak_times > KICK_S)]
    if not len(reached):
        raise ModelError("the swing never reaches 90% of its final value")
    return reached[0] - KICK_S, final


def run(folder, header, netlist, vdd, temp_c, max_step=MAX_STEP_S):
    folder = Path(folder)
    write_spiceinit(folder)
    simulate(folder, "model_ac", ac_deck(header, netlist, vdd))
    simulate(folder, "model_noise", noise_deck(header, netlist, vdd))
    simulate(folder, "model_tran", tran_deck(header, netlist, vdd, max_step))

    # Tank mode from the small-signal admittance
    freq, (z_total, z_coil) = read_complex(folder / "model_ac.txt", 2)
    y_total, y_coil = 1 / z_total, 1 / z_coil
    f0, capacitance, conductance = tank_mode(freq, y_total)
    coil_conductance = float(np.interp(f0, freq, y_coil.real))
    core_conductance = conductance - coil_conductance
    sigma = growth_rate(conductance, capacitance)

    # Noise: the core's short-circuit current plus the coil's thermal noise
    noise = np.loadtxt(folder / "model_noise.txt")
    core_noise = float(np.interp(f0, noise[:, 0], noise[:, 1])) ** 2 / SENSE_OHM ** 2
    kelvin = temp_c + 273.15
    coil_noise = 4 * BOLTZMANN * kelvin * coil_conductance
    total_noise = core_noise + coil_noise

    # Start-up, from the kick and from the thermal floor
    try:
        time, columns = read_table(folder / "model_tran.txt", ["vdiff"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    measured, amplitude = transistor_startup(time, columns["vdiff"])
    kick = kick_amplitude(f0, capacitance, sigma)
    small_signal = -core_conductance
    predicted = startup_time(small_signal, coil_conductance, capacitance, kick, amplitude)
    thermal = math.sqrt(BOLTZMANN * kelvin / capacitance)
    from_noise = startup_time(small_signal, coil_conductance, capacitance, thermal, amplitude)

    return {
        "f0_mhz": f0 / 1e6,
        "capacitance_pf": capacitance * 1e12,
        "loop_gain": -core_conductance / coil_conductance,
        "growth_per_ns": sigma * 1e-9,
        "kick_mv": kick * 1e3,
        "amplitude_v": amplitude,
        "startup_ns": predicted * 1e9,
        "startup_transistor_ns": measured * 1e9,
        "startup_error_pct": 100 * abs(predicted - measured) / measured,
        "startup_from_noise_ns": from_noise * 1e9,
        "noise_factor": total_noise / coil_noise,
        "phase_noise_dbc": phase_noise_dbc(total_noise, capacitance, amplitude),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up and phase-noise model of the core")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_S * 1e12,
                        help="maximum step of the start-up transient")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise ModelError("no run folder")
        found = run(args.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                    args.max_step_ps * 1e-12)
    except (ModelError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
