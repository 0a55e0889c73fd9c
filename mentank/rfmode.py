# RF model on the tank devices

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .measure.swing import WINDOW_S
from .measure.tuning import frequency_and_swing
from .measure.waveform import MeasureError, read_table
from .model import STDCELL, load_cells, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "osc_core.spice"
LIMITS = ROOT / "signoff" / "osc_core.limits.toml"
CONFIG = ROOT / "signoff" / "osc_core.toml"
AC_DECK = ROOT / "benches" / "rfmode_ac.sp"
SWING_DECK = ROOT / "benches" / "core_swing.sp"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TANK_NETS = {"tankp", "tankn"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class StudyError(RuntimeError):
    pass


# Run folder

def corner_lines(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise StudyError(f"no corner {name} in {LIMITS.name}")
    corner = corners[name]
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    return [
        f"* corner {name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".option {options}",
    ]


def net(word):
    return word.split("__")[0]


def tank_device(words):
    """A finger of the cross-coupled pairs or of a bank switch, by the nets on its pins."""
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return False
    drain, gate, source = (net(word) for word in words[1:4])
    ends = {drain, source}
    if gate in TANK_NETS and ends & TANK_NETS and ends <= TANK_NETS | {"vdd", "tail"}:
        return True
    bit = re.fullmatch(r"bit(\d)", gate)
    return bool(bit) and ends == {f"bank{bit.group(1)}p", f"bank{bit.group(1)}n"}


def core_netlist(path, rfmode):
    """The extracted core with rfmode set on the pair and switch fingers; the varactors keep theirs."""
    lines, count = [], 0
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if tank_device(words):
            if any(word.startswith("rfmode=") for word in words):
                raise StudyError(f"{words[0]} already sets rfmode")
            count += 1
            if rfmode:
                line += " rfmode=1"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return count


def prepare(folder, corner, rfmode):
    if not EXTRACTED.is_file():
        raise StudyError(f"{EXTRACTED} is missing; run make all, then signoff extract signoff/osc_core.toml")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rfmode_corner.spice").write_text("\n".join(corner_lines(corner)) + "\n")
    (folder / "stdcell.spice").write_text(f".include {Path(os.environ['PDK_ROOT']) / STDCELL}\n")
    load_cells(folder)
    write_spiceinit(folder)
    count = core_netlist(folder / "osc_core.spice", rfmode)
    print(f"rfmode: {folder.name}: {count} pair and switch fingers at rfmode={rfmode}", flush=True)


def run(folder, deck, log):
    """ngspice on one deck in its run folder, with its user and system CPU seconds."""
    command = ["/usr/bin/time", "-v", "ngspice", "-b", str(deck)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=dict(os.environ, ROOT=str(ROOT)))
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^error", done.stdout + done.stderr, re.I | re.M):
        raise StudyError(f"ngspice failed on {deck.name}; see {folder / log}")
    seconds = sum(float(value) for value in re.findall(r"(?:User|System) time \(seconds\): (\S+)", done.stderr))
    return done.stdout, seconds


# Small-signal tank

def ac_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise StudyError("the ac deck printed no figures")
    return found


def study_ac(top, corner):
    results = {}
    for rfmode in (0, 1):
        folder = top / f"ac_rf{rfmode}"
        prepare(folder, corner, rfmode)
        print(f"rfmode: {folder.name}: ac at {corner}", flush=True)
        text, seconds = run(folder, AC_DECK, "ac.log")
        results[rfmode] = ac_figures(text)
        print(f"rfmode: {folder.name}: {seconds:.1f} s CPU", flush=True)

    print(f"{'figure':28s} {'rfmode=0':>12s} {'rfmode=1':>12s} {'change':>12s}")
    for name, before in results[0].items():
        after = results[1][name]
        if name.endswith("_mhz"):
            change = f"{after - before:+.2f} MHz"
        else:
            change = f"{100 * (after - before) / abs(before):+.2f} %"
        print(f"{name:28s} {before:12.4f} {after:12.4f} {change:>12s}")


# Core transient

def swing_deck(folder, code, tune, stop):
    """The core swing bench at one code and tuning voltage, with the run folder's models and cells."""
    text = SWING_DECK.read_text()
    edits = (
        ("foreach bit 0 1", f"foreach bit {code // 7}"),
        ("foreach vt 0.2 1.0", f"foreach vt {tune}"),
        ("tran 5p 18n 0 5p", f"tran 5p {stop} 0 5p"),
    )
    for old, new in edits:
        if old not in text:
            raise StudyError(f"{SWING_DECK.name} no longer holds '{old}'")
        text = text.replace(old, new)

    # Resolve the bench's own includes from its folder, and add the run folder's
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".include "):
            lines[index] = f".include {(SWING_DECK.parent / line.split()[1]).resolve()}"
    extra = [".include rfmode_corner.spice", ".include osc_core.spice", ".include loads.spice", ".include stdcell.spice"]
    deck = folder / "core_swing.sp"
    deck.write_text("\n".join(lines[:2] + extra + lines[2:]) + "\n")
    return deck


def study_tran(top, corner, code, tune, stop, modes):
    for rfmode in modes:
        folder = top / f"tran_rf{rfmode}"
        prepare(folder, corner, rfmode)
        deck = swing_deck(folder, code, tune, stop)
        print(f"rfmode: {folder.name}: core swing at {corner}, code {code}, vtune {tune} V, {stop}", flush=True)
        _, seconds = run(folder, deck, "tran.log")
        path = folder / f"swing_c{code}_v{round(float(tune) * 1000)}.txt"
        time, columns = read_table(path, ("vdiff",))
        frequency, swing = frequency_and_swing(time, columns["vdiff"], WINDOW_S)
        print(f"rfmode: {folder.name}: swing {swing:.4f} V, {frequency / 1e6:.2f} MHz, {len(time)} points, "
              f"{seconds:.1f} s CPU", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the extracted core with and without the RF model on its pairs and switches")
    parser.add_argument("study", choices=("ac", "tran"))
    parser.add_argument("--folder", default=ROOT / "build" / "rfmode", type=Path)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--code", type=int, choices=(0, 7), default=0)
    parser.add_argument("--tune", default="0.2")
    parser.add_argument("--stop", default="30n")
    parser.add_argument("--modes", type=int, nargs="+", choices=(0, 1), default=[0, 1])
    args = parser.parse_args(argv)
    args.folder = args.folder.resolve()
    try:
        if args.study == "ac":
            study_ac(args.folder, args.corner)
        else:
            study_tran(args.folder, args.corner, args.code, args.tune, args.stop, args.modes)
    except (StudyError, MeasureError) as error:
        print(f"rfmode: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
