# Mirror symmetry of the extracted core

import argparse
import os
import re
import sys
from pathlib import Path

from .waveform import MeasureError, print_figures

PAIRS = (("tankp", "tankn"), ("bank0p", "bank0n"), ("bank1p", "bank1n"), ("bank2p", "bank2n"),
         ("vgp", "vgn"), ("vgp_hold", "vgn_hold"))
GROUND = {"0", "gnd"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
LISTED = 5
FLOATING = "floating"


def parse_value(text):
    """A SPICE number such as 1.44e-15, 2.7f or 3fF, in farads."""
    found = NUMBER.match(text.lower())
    if not found:
        raise MeasureError(f"'{text}' is not a capacitance")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def net_of(node):
    """The net of one extracted node: with wire resistance a net's other pieces are NET__*."""
    net = node.split("__")[0].lower()
    return "vss" if net in GROUND else net


def logical_lines(text):
    """Lines with SPICE continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device_nodes(words):
    """Nodes of one device or subcircuit instance line: the words before its model and parameters."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1]


def read_capacitances(path, cell="osc_core"):
    """Capacitance between each two nets of the cell, summed over their pieces, keyed by the sorted pair.

    Pieces of metal that reach no device and no port (floating fill) are summed into one net,
    FLOATING, whose mirror is itself."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    pieces, attached, inside, seen = [], set(), False, False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                seen = True
                attached.update(net_of(word) for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue

        # Note which nets reach a device
        if keyword[0] in "xmdq":
            attached.update(net_of(node) for node in device_nodes(words))
            continue
        if keyword[0] == "r" and len(words) >= 4:
            ends = [net_of(node) for node in words[1:3]]
            if ends[0] != ends[1] and "vss" not in ends:
                attached.update(ends)
            continue
        if keyword[0] != "c":
            continue

        # Capacitor between two pieces
        if len(words) < 4:
            raise MeasureError(f"{path}: capacitor line too short: '{line}'")
        pieces.append((net_of(words[1]), net_of(words[2]), parse_value(words[3])))
    if not seen:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if not pieces:
        raise MeasureError(f"{path}: the subcircuit {cell} holds no capacitor")

    # Sum the pieces of each pair of nets
    caps = {}
    for first, second, value in pieces:
        first, second = (net if net in attached else FLOATING for net in (first, second))
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        caps[key] = caps.get(key, 0.0) + value
    return caps


def differences(caps, pairs=PAIRS):
    """Each p-side coupling against its mirror, largest difference first.

    Each entry is (difference, p, n, other, mirrored other, C from p, C from n) in farads. The
    other net's mirror is its partner where it belongs to a pair, else the net itself. The
    coupling between the two members of a pair is the same from both sides and is left out."""
    nets = {net for key in caps for net in key}
    missing = [net for pair in pairs for net in pair if net not in nets]
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)}")
    mirror = {}
    for positive, negative in pairs:
        mirror[positive], mirror[negative] = negative, positive

    def between(first, second):
        return caps.get(tuple(sorted((first, second))), 0.0)

    found = []
    for positive, negative in pairs:
        for other in sorted(nets - {positive, negative}):
            mirrored = mirror.get(other, other)
            from_p, from_n = between(positive, other), between(negative, mirrored)
            found.append((abs(from_p - from_n), positive, negative, other, mirrored, from_p, from_n))
    return sorted(found, key=lambda entry: -entry[0])


def describe(entry):
    difference, positive, negative, other, mirrored, from_p, from_n = entry
    return (f"{positive} to {other} {from_p * 1e15:.3f} fF, {negative} to {mirrored} {from_n * 1e15:.3f} fF, "
            f"difference {difference * 1e15:.3f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest capacitance difference between mirrored nets of the extracted core")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="osc_core")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        ranked = differences(read_capacitances(args.netlist, args.cell))
    except MeasureError as error:
        print(f"symmetry: error: {error}", file=sys.stderr)
        return 1

    # List the largest differences in the log
    for entry in ranked[:LISTED]:
        print(f"symmetry: {describe(entry)}", file=sys.stderr)
    print_figures({"mirror_difference_ff": ranked[0][0] * 1e15})
    return 0


if __name__ == "__main__":
    sys.exit(main())
