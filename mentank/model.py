# Oscillator model: start-up and phase noise

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.optimize import fsolve

from . import cputime
from .measure.wakeup import kick_amplitude as amplitude_before
from .measure.waveform import MeasureError, envelope, final_value, print_figures, read_table

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
PLOT_OFFSETS_HZ = (1e4, 1e7)
SWING_SHARE = 0.9
# A swing this small at the end of the run is a tank that died out, not one that settled
MIN_SWING_V = 0.05
KICK_CHARGE_S = 1e-9
KICK_AMPS = 10e-6
KICK_EDGE_S = 50e-12
KICK_S = 1e-9
# The two last windows of FINAL_WINDOW_S judge the settled swing, so the slowest start-up, about
# 13 ns from the kick at ss_cold, must end before them
RUN_S = 36e-9
ENABLE_S = 1e-9
WAKE_KICK_S = ENABLE_S + 5e-9
WAKE_RUN_S = 32e-9
FINAL_WINDOW_S = 10e-9
SETTLED_SHARE = 0.02
SENSE_OHM = 1.0
MAX_STEP_S = 10e-12
# Sweep grid of the pairs' currents
# 0.1 V steps in the differential voltage and the tail moved the model's amplitude and start-up by
# 0.22% of their values or less against 0.05 V at every corner (the DC tables of the CI run at
# 22d6a2d, read again on the coarser grid), at 30% of the sweep's points. A 0.15 V step in the
# centre moved the amplitude by 8.7%, so the centre keeps 0.1 V. The tail's last step is 0.05 V,
# so that the grid keeps its top at 0.65 V.
DIFFERENTIAL_V = (0.0, 1.4, 0.1)
CENTRE_V = (0.3, 1.2, 0.1)
TAIL_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65)
TUNE_V = 0.6
TUNE_STEP_V = 0.05
ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LOAD_CELLS = ("buffer", "detector")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class ModelError(RuntimeError):
    pass


# Tank and envelope equations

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


def describing_conductance(volts, amps, amplitude, points=256):
    """Fundamental conductance I1 / A of a static current-voltage curve driven by A cos(theta).

    amps is the current that the circuit delivers out of the positive node, so a negative
    resistance gives a positive conductance. The curve is read through a cubic spline, so that
    the small-amplitude limit is the curve's slope and not a chord."""
    if amplitude <= 0 or amplitude > min(-volts[0], volts[-1]):
        raise ModelError(f"amplitude {amplitude:.3g} V lies outside the sweep")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    current = CubicSpline(volts, amps)(amplitude * np.cos(theta))
    return 2 * float(np.mean(current * np.cos(theta))) / amplitude


class BiasGrid:
    """DC sweeps of the core against differential voltage, tank centre and tail voltage.

    Within a cycle the tank centre and the tail are held by their capacitance, so their levels
    are taken as constant. Over many cycles they settle where the mean current into each is
    zero, and that balance sets them at every amplitude. The currents bend sharply with the tail
    and centre levels, so they are read between grid points by cubic interpolation. The sweeps cover zero and positive
    differential voltages; the core is symmetric, so the differential current is odd in it and
    the centre and tail currents are even."""

    def __init__(self, differential, centre, tail, currents, points=64):
        self.differential = np.concatenate([-differential[:0:-1], differential])
        self.centre = centre
        self.tail = tail
        self.theta = (np.arange(points) + 0.5) * 2 * np.pi / points
        mirrored = {}
        for name, sign in (("differential", -1), ("centre", 1), ("tail", 1)):
            values = currents[name]
            mirrored[name] = np.concatenate([sign * values[:, :, :0:-1], values], axis=2)
        self.mirrored = mirrored
        self.splines = {name: CubicSpline(self.differential, values, axis=2) for name, values in mirrored.items()}

    def top(self):
        return self.differential[-1]

    def balance(self, amplitude, guess):
        """Tail and centre levels at which neither node gains charge over a cycle."""
        drive = amplitude * np.cos(self.theta)
        means = {name: RegularGridInterpolator((self.tail, self.centre), self.splines[name](drive).mean(axis=2),
                                               method="cubic")
                 for name in ("tail", "centre")}

        def residual(levels):
            if not (self.tail[0] <= levels[0] <= self.tail[-1] and self.centre[0] <= levels[1] <= self.centre[-1]):
                return [1.0, 1.0]
            return [float(means["tail"](levels)[0]) * 1e3, float(means["centre"](levels)[0]) * 1e3]

        levels, _, done, _ = fsolve(residual, guess, full_output=True)
        if done != 1 or max(abs(value) for value in residual(levels)) > 1e-6:
            raise ModelError(f"no balanced tail and centre level at {amplitude:.3g} V within the sweep")
        return levels

    def gain(self, amplitude, levels):
        """Describing conductance of the pairs at one amplitude and one tail and centre level."""
        curve = RegularGridInterpolator((self.tail, self.centre), self.mirrored["differential"], method="cubic")(levels)[0]
        return describing_conductance(self.differential, curve, amplitude)

    def table(self, amplitudes, guess, floor=0.0):
        """Describing conductance and the balanced levels at each amplitude, smallest first.

        The table ends one amplitude after the conductance has fallen below floor."""
        gains, levels = [], []
        for amplitude in amplitudes:
            guess = self.balance(amplitude, guess)
            gains.append(self.gain(amplitude, guess))
            levels.append(guess)
            if len(gains) > 1 and gains[-2] < floor:
                break
        return np.array(amplitudes[:len(gains)]), np.array(gains), np.array(levels)


def amplitude_grid(top, smallest=1e-3, points=160):
    return np.concatenate([[smallest], np.linspace(top / points, top * (1 - 1 / points), points - 1)])


def static_table(volts, amps, amplitudes):
    """Describing conductance of one static curve at each amplitude."""
    return np.array([describing_conductance(volts, amps, amplitude) for amplitude in amplitudes])


def final_amplitude(amplitudes, gains, loss):
    """Amplitude where the describing conductance falls to the loss, G_m(A) = G_loss."""
    excess = gains - loss
    if excess[0] <= 0:
        raise ModelError("the pairs do not overcome the loss at small amplitude")
    falls = np.where((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if not len(falls):
        raise ModelError(f"the pairs still overcome the loss at {amplitudes[-1]:.3g} V, the end of the sweep")
    i = falls[0]
    return float(amplitudes[i] + excess[i] * (amplitudes[i + 1] - amplitudes[i]) / (excess[i] - excess[i + 1]))


def envelope_time(amplitudes, gains, loss, capacitance, start, stop, points=4000):
    """Time for dA/dt = (G_m(A) - G_loss) A / 2C to carry the envelope from start to stop.

    Integrated in ln A, where dt = 2C d(ln A) / (G_m(A) - G_loss). Below the table's smallest
    amplitude G_m is its small-signal value."""
    if not 0 < start < stop:
        raise ModelError("the starting amplitude is not below the target")
    logs = np.linspace(math.log(start), math.log(stop), points)
    excess = np.interp(np.exp(logs), amplitudes, gains) - loss
    if np.any(excess <= 0):
        raise ModelError("the envelope stops growing before its target")
    return float(np.trapezoid(2 * capacitance / excess, logs))


def startup(amplitudes, gains, loss, capacitance, start, share=SWING_SHARE):
    """Final amplitude and the time from start to share of it."""
    final = final_amplitude(amplitudes, gains, loss)
    if start >= share * final:
        raise ModelError("the starting amplitude is not below the final one")
    return final, envelope_time(amplitudes, gains, loss, capacitance, start, share * final)


def phase_noise_dbc(noise_density, capacitance, amplitude, offset=OFFSET_HZ):
    """Leeson in tank terms: L = S_i / (4 C^2 (2 pi df)^2 A^2), S_i the total differential noise current."""
    return 10 * math.log10(noise_density / (4 * capacitance ** 2 * (2 * np.pi * offset) ** 2 * amplitude ** 2))


def fm_noise_dbc(gain, gate_density, offset):
    """Phase noise of a gate noise S_v (V^2/Hz) through a tuning gain K (Hz/V): K^2 S_v / (2 df^2)."""
    return 10 * math.log10(gain ** 2 * gate_density / (2 * offset ** 2))


def power_sum_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# Noise contributors

def core_devices(netlist_text):
    """Group of each device of the core subcircuit, by its model and the nets it touches."""
    tank, gates = {"tankp", "tankn"}, {"vgp", "vgn"}
    devices, resistors = {}, []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "osc_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        name = words[0].lower()
        model = next((word.lower() for word in words[1:] if word.lower().startswith(("sg13_lv", "rhigh", "rppd", "cap_"))), "")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate in tank:
                devices[name] = "nMOS pair" if model == "sg13_lv_nmos" else "pMOS pair"
            elif gate in gates:
                devices[name] = "varactors"
            elif {drain, source} & {"tail", "tail_sw", "bias", "ref_sw"}:
                devices[name] = "tail and mirror"
            elif any(node.startswith("bank") for node in (drain, source)):
                devices[name] = "bank"
            else:
                devices[name] = "core control"
        elif model in ("rhigh", "rppd"):
            resistors.append((name, words[1].lower(), words[2].lower()))

    # Follow resistor chains away from the supplies to find the gate bias resistors
    joined = {}
    for name, first, second in resistors:
        joined.setdefault(first, set()).add(second)
        joined.setdefault(second, set()).add(first)
    reached, todo = set(gates), list(gates)
    while todo:
        node = todo.pop()
        for other in joined.get(node, ()):
            if other not in reached and other not in ("vss", "vdd"):
                reached.add(other)
                todo.append(other)
    for name, first, second in resistors:
        devices[name] = "gate resistors" if {first, second} & reached else "core resistors"
    return devices


def contributor_group(vector, devices):
    """Group of one ngspice noise vector, such as n.xdut.x14.nsg13_lv_pmos."""
    path = vector.split(".")[1:-1]
    if path == ["xdut"]:
        return "core wiring"
    if len(path) >= 2 and path[0] == "xdut":
        return devices.get(path[1], "core other")
    if path and path[0].startswith("xload"):
        return "buffer, divider and detector"
    return "bench"


def read_noise_summary(path):
    """Per-device noise densities (V/rtHz) and the total from a print of an ngspice noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    total, parts = None, {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*onoise_(\S+)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise ModelError(f"{path}: unreadable number in '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{path}: '{line.strip()}' is not a noise density")
        name = found.group(1)
        if name == "spectrum":
            total = value
        # A device's own sources follow its total, as do a wiring resistor's thermal and 1/f parts
        elif not re.search(r"_lv_[np]mos_", name) and not re.search(r"_(thermal|1overf)$", name):
            parts[name] = value
    if total is None or not parts:
        raise ModelError(f"{path}: no total or no device densities")
    if abs(sum(value ** 2 for value in parts.values()) / total ** 2 - 1) > 0.01:
        raise ModelError(f"{path}: the device densities do not add up to the total")
    return total, parts


def contributors(parts, devices, extra):
    """Noise current of each group (A^2/Hz), largest first; extra adds groups found elsewhere."""
    groups = dict(extra)
    for name, value in parts.items():
        group = contributor_group(name, devices)
        groups[group] = groups.get(group, 0.0) + (value / SENSE_OHM) ** 2
    return sorted(groups.items(), key=lambda item: -item[1])


# Decks

def load_cells(folder):
    """The buffer and detector schematics as subcircuits, in one file of the run folder."""
    lines = []
    for cell in LOAD_CELLS:
        source = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not source.is_file():
            raise ModelError(f"{source} is missing; run make all")
        for line in source.read_text().splitlines():
            if line.startswith("**.subckt") or line.startswith("**.ends"):
                lines.append(line[2:])
            elif line.strip().lower() != ".end":
                lines.append(line)
    path = Path(folder) / "loads.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def common_lines(header, netlist, loads, vdd, noise_input=False, enable_at=None):
    kit = Path(os.environ["PDK_ROOT"]) / STDCELL
    if enable_at is None:
        enable = f"Ven tail_en_src 0 dc {vdd}" + (" ac 1" if noise_input else "")
        # Hold div_run high, as after ready, so the varactor gates rest on their resistors
        div_run = f"Vdiv div_run_src 0 {vdd}"
    else:
        enable = f"Ven tail_en_src 0 pwl(0 0 {enable_at} 0 {enable_at + 100e-12} {vdd})"
        # Hold the varactor gates at vss through start-up, as the sequencer does until div_run
        div_run = "Vdiv div_run_src 0 0"
    return [
        "* mentank model",
        f".include {header}",
        f".include {netlist}",
        f".include {loads}",
        f".include {kit}",
        f".include {ROOT / 'benches' / 'stimulus.inc'}",
        f".include {ROOT / 'build' / 'coil' / 'coil.spice'}",
        f"Vdd vdd 0 {vdd}",
        f"Vbench vbench 0 {vdd}",
        "xbias ibias vbench bench_ibias",
        enable,
        "xen tail_en tail_en_src bench_drive",
        "Vtrim0 trim0 0 0",
        "Vtrim1 trim1 0 0",
        f"Vtrim2 trim2 0 {vdd}",
        f"Vtune tune_src 0 {TUNE_V}",
        # The bench's tuning source is no part of the product, so its resistor is kept quiet
        "Rtune tune_src vtune 1k noisy=0",
        div_run,
        "xdiv div_run div_run_src bench_drive",
        "xdut vdd 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune div_run osc_core",
        f".include {ROOT / 'benches' / 'tank_loads.inc'}",
    ]


def ac_deck(header, netlist, loads, vdd, tune=True):
    lines = common_lines(header, netlist, loads, vdd) + [
        "xcoil coil_p coil_n 0 coil",
        # Keep the kick network on the tank, as in the transient, with its pulse out of reach
        "xkick coil_p coil_n bench_kick kick_at=1",
        "Iac coil_n coil_p dc 0 ac 1",
        "xcoil_alone cp cn 0 coil",
        "Rcp cp 0 1e12",
        "Rcn cn 0 1e12",
        "Iac_coil cn cp dc 0 ac 1",
        # KLU cut this deck from 105 to 23 CPU-s at tt, with every impedance within 2e-7 (relative) of
        # the default solver's
        ".option klu",
        ".control",
        "set num_threads=1",
        "op",
        "let centre = (v(coil_p) + v(coil_n)) / 2",
        "let tail = v(xdut.tail)",
        "print centre tail > model_op.txt",
        "ac lin 2001 1.5e9 3.5e9",
        "let ztotal = v(coil_p) - v(coil_n)",
        "let zcoil = v(cp) - v(cn)",
        "wrdata model_ac.txt ztotal zcoil",
    ]
    if not tune:
        return lines + [".endc", ".end"]
    return lines + [
        # Step vtune either side for the tuning gain
        f"alter vtune dc = {TUNE_V - TUNE_STEP_V}",
        "ac lin 2001 1.5e9 3.5e9",
        "let zlow = v(coil_p) - v(coil_n)",
        f"alter vtune dc = {TUNE_V + TUNE_STEP_V}",
        "ac lin 2001 1.5e9 3.5e9",
        "let zhigh = v(coil_p) - v(coil_n)",
        "wrdata model_tune.txt ac2.zlow zhigh",
        ".endc",
        ".end",
    ]


def steps(span):
    start, stop, step = span
    return [round(start + k * step, 6) for k in range(round((stop - start) / step) + 1)]


def dc_deck(header, netlist, loads, vdd):
    # Leave out the coil, whose few ohms would short the sweep, and the kick network, whose MIMs pass no DC
    lines = common_lines(header, netlist, loads, vdd) + [
        f"Vcentre centre 0 {CENTRE_V[0]}",
        "Vsense_p coil_p drive_p 0",
        "Edrive_p drive_p centre vdiff 0 0.5",
        "Vsense_n coil_n drive_n 0",
        "Edrive_n centre drive_n vdiff 0 0.5",
        "Vdiff vdiff 0 0",
        f"Vtail xdut.tail 0 {TAIL_V[0]}",
        # Keep the default solver here. With KLU the sweep's first point failed every DC method
        # at ss_cold on the core extracted with wire resistance.
        # The disarmed loads hold some nodes by leakage alone. With the detector's followers on the
        # quasi-static model, the first point at ss_cold with the tail at 0.2 V failed both gmin
        # methods and stayed in source stepping for over 40 minutes; a 1 Tohm shunt on every node
        # gives such nodes a path, at about 1 pA a node against the sweep's milliamperes.
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set appendwrite",
    ]
    low, high, step = DIFFERENTIAL_V
    centre_low, centre_high, centre_step = CENTRE_V
    for tail in TAIL_V:
        lines += [
            f"alter vtail dc = {tail}",
            f"dc vdiff {low} {high + step / 2} {step} vcentre {centre_low} {centre_high + centre_step / 2} {centre_step}",
            "wrdata model_dc.txt v(centre) v(xdut.tail) i(vsense_p) i(vsense_n) i(vcentre) i(vtail)",
        ]
    return lines + [".endc", ".end"]


def carrier_noise_deck(header, netlist, loads, vdd, frequency):
    # A 1 ohm short reads the core's noise current at the carrier, one device at a time
    return common_lines(header, netlist, loads, vdd, noise_input=True) + [
        f"Rsense coil_p coil_n {SENSE_OHM} noisy=0",
        ".control",
        "set num_threads=1",
        f"noise v(coil_p,coil_n) ven lin 1 {frequency:.6e} {frequency:.6e} 1",
        "print all > model_noise.txt",
        ".endc",
        ".end",
    ]


def gate_noise_deck(header, netlist, loads, vdd):
    low, high = PLOT_OFFSETS_HZ
    return common_lines(header, netlist, loads, vdd, noise_input=True) + [
        "xcoil coil_p coil_n 0 coil",
        # Common mode of the two varactor gates, which moves both varactors as vtune does
        "Egate_p gate_half 0 xdut.vgp 0 0.5",
        "Egate_n gate_cm gate_half xdut.vgn 0 0.5",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(gate_cm) ven dec 10 {low:g} {high:g}",
        "setplot noise1",
        "wrdata model_gate.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def tran_deck(header, netlist, loads, vdd, max_step=MAX_STEP_S):
    # The core starts biased and the kick comes 1 ns in. With a growth time constant well
    # under a nanosecond, a kick after enable would find the tank already grown from the
    # solver's picovolt residue.
    return common_lines(header, netlist, loads, vdd) + [
        "xcoil coil_p coil_n 0 coil",
        f"xkick coil_p coil_n bench_kick kick_at={KICK_S}",
        # KLU cut this run from 545 to 152 s on the extracted core at tt, same envelope
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(coil_p) v(coil_n)",
        f"tran {max_step} {RUN_S} 0 {max_step}",
        "let vdiff = v(coil_p) - v(coil_n)",
        "wrdata model_tran.txt vdiff",
        ".endc",
        ".end",
    ]


def wakeup_deck(header, netlist, loads, vdd, max_step=MAX_STEP_S):
    # The core enables from rest and is kicked 5 ns later, as in the whole-macro wake-up.
    # With tail_en low the tank and tail nodes are held only by leakage, so a 1 Tohm shunt on
    # every node gives the operating point a path, at about 1 pA a node.
    return common_lines(header, netlist, loads, vdd, enable_at=ENABLE_S) + [
        "xcoil coil_p coil_n 0 coil",
        f"xkick coil_p coil_n bench_kick kick_at={WAKE_KICK_S}",
        ".option klu rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(coil_p) v(coil_n)",
        f"tran {max_step} {WAKE_RUN_S} 0 {max_step}",
        "let vdiff = v(coil_p) - v(coil_n)",
        "wrdata model_wakeup.txt vdiff",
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
    print(f"model: {name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("errors: 0", ""):
        raise ModelError(f"ngspice failed on {deck.name}; see {name}.log")


# Readers

def load_numbers(path):
    """A plain numeric table, at least two-dimensional."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None


def read_complex(path, columns):
    """Complex columns of an AC wrdata file (frequency, re, im per vector)."""
    table = load_numbers(path)
    if table.shape[1] != 3 * columns or len(table) < 3:
        raise ModelError(f"{path}: unexpected shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: holds a value that is not finite")
    freq = table[:, 0]
    return freq, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(columns)]


def read_grid(path):
    """The core's currents on the grid of differential, centre and tail voltages."""
    table = load_numbers(path)
    if table.shape[1] != 12 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: unexpected shape {table.shape} or a value that is not finite")
    differential, centre, tail = (np.round(table[:, k], 6) for k in (0, 1, 3))
    axes = [np.unique(values) for values in (tail, centre, differential)]
    shape = tuple(len(axis) for axis in axes)
    if len(table) != np.prod(shape) or min(shape) < 4 or axes[2][0] != 0:
        raise ModelError(f"{path}: the sweep does not fill its grid ({len(table)} rows for {shape})")
    order = np.lexsort((differential, centre, tail))
    if np.any(np.diff(np.column_stack([tail, centre, differential])[order], axis=0).max(axis=1) <= 0):
        raise ModelError(f"{path}: a point of the grid appears twice")
    table = table[order]
    currents = {
        # The current that the core delivers out of coil_p into the sweep, less that out of coil_n
        "differential": (table[:, 5] - table[:, 7]).reshape(shape) / 2,
        "centre": table[:, 9].reshape(shape),
        "tail": table[:, 11].reshape(shape),
    }
    return BiasGrid(axes[2], axes[1], axes[0], currents)


def read_operating_point(path):
    """Tank centre and tail voltage at the DC point."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    found = dict(re.findall(r"^\s*(centre|tail)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    try:
        return [float(found["tail"]), float(found["centre"])]
    except (KeyError, ValueError):
        raise ModelError(f"{path}: no centre or tail voltage") from None


def read_gate_noise(path):
    """Offset and gate noise density (V^2/Hz) from the gate node's .noise."""
    try:
        freq, columns = read_table(path, ["onoise_spectrum"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    density = columns["onoise_spectrum"] ** 2
    low, high = PLOT_OFFSETS_HZ
    if freq[0] > low * 1.001 or freq[-1] < high * 0.999 or np.any(density <= 0):
        raise ModelError(f"{path}: the gate noise does not cover {low:g} to {high:g} Hz")
    return freq, density


# Transistor start-up from the transient

def transistor_startup(time, vdiff, kick_s=KICK_S):
    peak_times, peaks = envelope(time, vdiff)
    if len(peaks) < 8:
        raise ModelError("the core does not oscillate in the transient")
    final = final_value(peak_times, peaks, FINAL_WINDOW_S)
    if final < MIN_SWING_V:
        raise ModelError(f"the tank dies out: {final:.3g} V at the end of the transient")
    earlier = final_value(peak_times[peak_times < time[-1] - FINAL_WINDOW_S],
                          peaks[peak_times < time[-1] - FINAL_WINDOW_S], FINAL_WINDOW_S)
    if abs(final / earlier - 1) > SETTLED_SHARE:
        raise ModelError(f"the swing has not settled by the end of the transient ({earlier:.3g} V, then {final:.3g} V)")
    reached = peak_times[(peaks >= SWING_SHARE * final) & (peak_times > kick_s)]
    if not len(reached):
        raise ModelError("the swing never reaches 90% of its final value")
    return reached[0] - kick_s, final


def wakeup_comparison(time, vdiff, amplitudes, gains, loss, capacitance, kick, kick_s=WAKE_KICK_S):
    """Model start-up from the enable step's seed against the transistors' wake-up envelope.

    The seed is the amplitude just before the kick, and the kick adds its own projection. Both
    times run from the kick to 90% of each one's own final amplitude."""
    try:
        seed = amplitude_before(time, vdiff, kick_s)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    measured, final = transistor_startup(time, vdiff, kick_s)
    if seed >= SWING_SHARE * final:
        raise ModelError(f"the tank already swings {seed:.3g} V at the kick, over 90% of {final:.3g} V")
    _, predicted = startup(amplitudes, gains, loss, capacitance, math.hypot(seed, kick))
    return {
        "wakeup_seed_mv": seed * 1e3,
        "wakeup_startup_ns": predicted * 1e9,
        "wakeup_startup_transistor_ns": measured * 1e9,
        "wakeup_startup_error_pct": 100 * abs(predicted - measured) / measured,
    }


def small_signal(folder, header, netlist, vdd):
    """Tank mode, loop gain and growth rate from the small-signal admittance alone."""
    folder = Path(folder)
    write_spiceinit(folder)
    simulate(folder, "model_ac", ac_deck(header, netlist, load_cells(folder), vdd, tune=False))
    freq, (z_total, z_coil) = read_complex(folder / "model_ac.txt", 2)
    f0, capacitance, conductance = tank_mode(freq, 1 / z_total)
    coil_conductance = float(np.interp(f0, freq, (1 / z_coil).real))
    return {
        "f0_mhz": f0 / 1e6,
        "capacitance_pf": capacitance * 1e12,
        "loop_gain": -(conductance - coil_conductance) / coil_conductance,
        "growth_per_ns": growth_rate(conductance, capacitance) * 1e-9,
        "coil_loss_ms": coil_conductance * 1e3,
    }


def run(folder, header, netlist, vdd, temp_c, max_step=MAX_STEP_S, corner=None):
    """Every figure of the model, the noise contributors, and the reason for any figure left out.

    Only the small-signal figures are certain to be found. When the transient or the envelope
    cannot be read, the start-up and phase-noise figures are left out and their rows fail as not
    measured, so that the loop-gain row is still judged on a core that barely starts."""
    folder = Path(folder)
    write_spiceinit(folder)
    loads = load_cells(folder)
    simulate(folder, "model_ac", ac_deck(header, netlist, loads, vdd))
    (folder / "model_dc.txt").unlink(missing_ok=True)
    simulate(folder, "model_dc", dc_deck(header, netlist, loads, vdd))
    simulate(folder, "model_gate", gate_noise_deck(header, netlist, loads, vdd))
    simulate(folder, "model_tran", tran_deck(header, netlist, loads, vdd, max_step))
    simulate(folder, "model_wakeup", wakeup_deck(header, netlist, loads, vdd, max_step))

    # Tank mode and tuning gain from the small-signal admittance
    freq, (z_total, z_coil) = read_complex(folder / "model_ac.txt", 2)
    y_total, y_coil = 1 / z_total, 1 / z_coil
    f0, capacitance, conductance = tank_mode(freq, y_total)
    coil_conductance = float(np.interp(f0, freq, y_coil.real))
    core_conductance = conductance - coil_conductance
    sigma = growth_rate(conductance, capacitance)
    tune_freq, (z_low, z_high) = read_complex(folder / "model_tune.txt", 2)
    gate_gain = (tank_mode(tune_freq, 1 / z_low)[0] - tank_mode(tune_freq, 1 / z_high)[0]) / (2 * TUNE_STEP_V)

    # Pairs' small-signal conductance and the loss that stays
    grid = read_grid(folder / "model_dc.txt")
    start = read_operating_point(folder / "model_op.txt")
    amplitudes = amplitude_grid(grid.top())
    pairs_small = grid.gain(amplitudes[0], grid.balance(amplitudes[0], start))
    passive = core_conductance + pairs_small
    loss = coil_conductance + passive
    if passive <= 0:
        raise ModelError(f"the core's passive conductance is not positive ({passive:.3g} S)")

    # Noise at the carrier: the core's short-circuit current plus the coil's thermal noise
    simulate(folder, "model_noise", carrier_noise_deck(header, netlist, loads, vdd, f0))
    total, parts = read_noise_summary(folder / "model_noise.txt")
    kelvin = temp_c + 273.15
    coil_noise = 4 * BOLTZMANN * kelvin * coil_conductance
    total_noise = (total / SENSE_OHM) ** 2 + coil_noise
    ranked = contributors(parts, core_devices(Path(netlist).read_text()), {"coil": coil_noise})
    offsets, gate_density = read_gate_noise(folder / "model_gate.txt")

    found = {
        "f0_mhz": f0 / 1e6,
        "capacitance_pf": capacitance * 1e12,
        "loop_gain": -core_conductance / coil_conductance,
        "growth_per_ns": sigma * 1e-9,
        "coil_loss_ms": coil_conductance * 1e3,
        "passive_loss_ms": passive * 1e3,
        "pairs_gm_ms": pairs_small * 1e3,
        "noise_factor": total_noise / coil_noise,
        "gate_gain_mhz_per_v": gate_gain / 1e6,
    }
    try:
        # Transistor start-up, with the same kick
        try:
            time, columns = read_table(folder / "model_tran.txt", ["vdiff"])
        except MeasureError as error:
            raise ModelError(str(error)) from None
        measured, amplitude = transistor_startup(time, columns["vdiff"])

        # Model start-up from the kick, and from the kick and the thermal floor
        amplitudes, gains, _ = grid.table(amplitudes, start, floor=loss)
        kick = kick_amplitude(f0, capacitance, sigma)
        predicted_final, predicted = startup(amplitudes, gains, loss, capacitance, kick)
        thermal = math.sqrt(BOLTZMANN * kelvin / capacitance)
        _, from_noise = startup(amplitudes, gains, loss, capacitance, math.hypot(kick, thermal))
    except ModelError as error:
        return found, ranked, str(error)

    # Phase noise at the transistors' settled swing, with the gate resistors' FM
    leeson = np.array([phase_noise_dbc(total_noise, capacitance, amplitude, df) for df in offsets])
    fm = np.array([fm_noise_dbc(gate_gain, s, df) for s, df in zip(gate_density, offsets)])
    combined = np.array([power_sum_dbc(a, b) for a, b in zip(leeson, fm)])
    if corner:
        table = ROOT / "build" / "model" / f"phase_noise_{corner}.txt"
        table.parent.mkdir(parents=True, exist_ok=True)
        np.savetxt(table, np.column_stack([offsets, leeson, fm, combined]),
                   header="offset_hz leeson_dbc fm_dbc total_dbc", fmt="%.6g")
    leeson_at = phase_noise_dbc(total_noise, capacitance, amplitude)
    gate_at = math.exp(np.interp(math.log(OFFSET_HZ), np.log(offsets), np.log(gate_density)))
    fm_at = fm_noise_dbc(gate_gain, gate_at, OFFSET_HZ)

    found.update({
        "kick_mv": kick * 1e3,
        "amplitude_v": amplitude,
        "amplitude_model_v": predicted_final,
        "amplitude_error_pct": 100 * abs(predicted_final - amplitude) / amplitude,
        "startup_ns": predicted * 1e9,
        "startup_transistor_ns": measured * 1e9,
        "startup_error_pct": 100 * abs(predicted - measured) / measured,
        "startup_from_noise_ns": from_noise * 1e9,
        "phase_noise_leeson_dbc": leeson_at,
        "phase_noise_fm_dbc": fm_at,
        "phase_noise_dbc": power_sum_dbc(leeson_at, fm_at),
    })

    # Model start-up against the wake-up envelope, from the enable step's seed
    # Printed only: the enable-step seed depends on the layout's balance, so no row reads it.
    try:
        try:
            time, columns = read_table(folder / "model_wakeup.txt", ["vdiff"])
        except MeasureError as error:
            raise ModelError(str(error)) from None
        found.update(wakeup_comparison(time, columns["vdiff"], amplitudes, gains, loss, capacitance, kick))
    except ModelError as error:
        print(f"model: no wake-up comparison: {error}", file=sys.stderr)
    return found, ranked, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up and phase-noise model of the core")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_S * 1e12,
                        help="maximum step of the start-up transient")
    parser.add_argument("--small-signal", action="store_true",
                        help="only the tank mode and loop gain, from one AC run")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise ModelError("no run folder")
        if args.small_signal:
            found = small_signal(args.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]))
            print(cputime.line(cputime.child_seconds()), file=sys.stderr)
            print_figures(found)
            return 0
        found, ranked, missing = run(args.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                     args.max_step_ps * 1e-12, os.environ.get("SIGNOFF_CORNER"))
    except (ModelError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    total = sum(value for _, value in ranked)
    for group, value in ranked[:3]:
        print(f"model: noise from {group}: {100 * value / total:.1f}%", file=sys.stderr)
    if missing:
        print(f"model: error: no start-up or phase-noise figures: {missing}", file=sys.stderr)
    print(cputime.line(cputime.child_seconds()), file=sys.stderr)
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
