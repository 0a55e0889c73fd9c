# Results tables from a sign-off run

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted", "extracted": "extracted"}

# Command benches that simulate no netlist of their own, or only feed one to a model
OWN_VIEWS = {"model": "model", "coil": "model", "sequencer": "RTL", "flow": "routed", "latchup": "drawn"}

VIEW_WORDS = {
    "extracted": "every drawn block on the bench ({drawn}) from its extracted layout ({parasitics})",
    "schematic": "at least one block on the bench simulated from its schematic ({undrawn} have no layout); "
                 "any drawn block on the same bench ({drawn}) is still extracted",
    # signoff reads a bench as schematic while the kit's standard cells on it have no extracted
    # layout, even once every block of the project's own is drawn
    "schematic_cells": "every block drawn here ({drawn}) from its extracted layout ({parasitics}), and the "
                       "kit's standard cells on the bench (the sequencer's, the divider flop and the output "
                       "buffer) from their SPICE netlists, with no layout extracted; in the wake-up and "
                       "dead-tank benches the sequencer's flops and next-state logic run as its gate netlist "
                       "in Icarus, and only its output cells as transistors",
    "model": "the project's Python model or the fitted coil network",
    "RTL": "the sequencer's RTL in Icarus",
    "routed": "the sequencer routed by the stock OpenROAD flow, timed in OpenSTA",
    "drawn": "the GDS of each drawn block as `make layout` draws it",
}

BEGIN = re.compile(r"^<!-- generated (rows|figures|checks) (\w+)( \w+)?: ([^>]*?) -->$")
END = "<!-- end generated -->"
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf|-inf)$")


class TableError(RuntimeError):
    pass


# Configuration
def read_config(path):
    """[[spec]], [[bench]], [[cell]], [[corner]] and [library] of a configuration and its includes."""
    path = Path(path)
    root = path.parent.parent
    merged = {"spec": [], "bench": [], "cell": [], "corner": [], "library": {}}

    # Read the included files first, so that the specification's rows lead
    def add(one):
        if not one.is_file():
            raise TableError(f"{one} is missing")
        try:
            data = tomllib.loads(one.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{one}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            add(root / name)
        for key in ("spec", "bench", "cell", "corner"):
            merged[key] += data.get(key, [])
        merged["library"].update(data.get("library", {}))

    add(path)
    merged["name"] = path.stem
    return merged


def drawn_cells(config):
    library = config["library"]
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    layouts.update({cell["name"]: cell.get("layout", library.get("layout", "")) for cell in config["cell"]})
    drawn = sorted(name for name, layout in layouts.items() if layout)
    return drawn, sorted(name for name in layouts if name not in drawn)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


# Values of one run
def read_values(path, rows):
    """Rows of values.csv as {row: [(value, where, view word), ...]}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff run on the configuration first")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise TableError(f"{path} holds no values")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, _, netlist = line
        if row not in rows:
            raise TableError(f"{path}:{number}: the configuration has no row {row}")
        if netlist not in NETLIST_VIEWS:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not where:
            raise TableError(f"{path}:{number}: value {text!r} at {where!r} cannot be judged")
        values.setdefault(row, []).append((value, where, netlist))
    return values


def read_figures(folder, names):
    """Figures printed as 'name = number' in one run folder's post, command or run log."""
    folder = Path(folder)
    for log in ("post.log", "command.log", "run.log"):
        if (folder / log).is_file():
            text = (folder / log).read_text(errors="replace")
            break
    else:
        raise TableError(f"{folder} has no log")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if missing := [name for name in names if name not in found]:
        raise TableError(f"{folder / log} prints no {', '.join(missing)}")
    if garbled := [name for name in names if not math.isfinite(found[name])]:
        raise TableError(f"{folder / log}: {', '.join(garbled)} is not a finite number")
    return {name: found[name] for name in names}


# Judging
def margin(value, row):
    """Distance inside the nearer limit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def worst(values, row):
    """The value nearest to or furthest past a limit, the first one on a tie."""
    if "statistic" in row:
        raise TableError(f"row {row['name']} is judged on its {row['statistic']}, not on its worst sample")
    chosen = values[0]
    for one in values[1:]:
        if margin(one[0], row) < margin(chosen[0], row):
            chosen = one
    return chosen


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def number(value):
    return f"{value:.5g}"


def bench_of(row):
    return row.get("figure", "").split(".")[0]


def view_of(config, bench, netlists):
    if bench in OWN_VIEWS and not any(one.get("deck") for one in config["bench"] if one["name"] == bench):
        return OWN_VIEWS[bench]
    views = {NETLIST_VIEWS[netlist] for netlist in netlists}
    return "schematic" if "schematic" in views else views.pop()


# Tables
def rows_table(config, values, pending, names, source, run):
    rows = {row["name"]: row for row in config["spec"]}
    names = list(rows) if names == ["*"] else names
    if unknown := [name for name in names if name not in rows]:
        raise TableError(f"{config['name']} has no row {', '.join(unknown)}")
    lines = ["| Row | Figure | Limit | Worst | Where | View | Result |", "|---|---|---|---|---|---|---|"]
    used = set()
    for name in names:
        row = rows[name]
        about = (row.get("about") or name).replace("|", r"\|")
        about = about[0].upper() + about[1:]
        found = values.get(name)
        if not found:
            result = "not measured" + (", pending" if f"{config['name']}:spec:{name}" in pending else "")
            lines.append(f"| `{name}` | {about} | {limit_text(row)} | | | | {result} |")
            continue
        value, where, _ = worst(found, row)
        view = view_of(config, bench_of(row), [netlist for *_, netlist in found])
        used.add(view)
        result = "met" if margin(value, row) >= 0 else "missed"
        if row.get("stretch"):
            result += " (stretch goal)"
        if f"{config['name']}:spec:{name}" in pending:
            result += ", pending"
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| `{name}` | {about} | {limit_text(row)} | {number(value)}{unit} | {where} | {view} | {result} |")
    return preamble(source, run) + lines + legend(config, used)


def figures_table(config, values, spec_folder, bench, names, source, run):
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        raise TableError(f"{folder} is missing")
    corners = [corner["name"] for corner in config["corner"]]
    runs = [path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
    runs = sorted(runs, key=lambda name: (corners.index(name) if name in corners else len(corners), name))
    if not runs:
        raise TableError(f"{folder} holds no run without mismatch")
    figures = {run_name: read_figures(folder / run_name, names) for run_name in runs}
    netlists = [netlist for row in config["spec"] if bench_of(row) == bench
                for *_, netlist in values.get(row["name"], [])]
    if not netlists and bench not in OWN_VIEWS:
        raise TableError(f"no row of {config['name']} reads bench {bench}, so its view is unknown")
    view = view_of(config, bench, netlists)
    lines = ["| Figure | " + " | ".join(runs) + " |", "|---" * (len(runs) + 1) + "|"]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(number(figures[one][name]) for one in runs) + " |")
    return preamble(source, run) + lines + legend(config, {view})


def checks_table(report_path, names, source, run):
    """Items of some checks in report.json, with signoff's own status and words."""
    path = Path(report_path)
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff run on the configuration first")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no checks ({error})") from None
    lines = ["| Check | Item | Status | Words of signoff |", "|---|---|---|---|"]
    for name in names:
        if name not in checks:
            raise TableError(f"{path} has no check {name}")
        items = checks[name].get("items") or []
        if not items:
            lines.append(f"| {name} | | {checks[name].get('status', '')} | |")
        for item in items:
            text = re.sub(r"\S*/(build/signoff/)", r"\1", str(item.get("text", ""))).replace("|", r"\|")
            lines.append(f"| {name} | {item.get('name', '')} | {item.get('status', '')} | {text} |")
    return preamble(source, run) + lines


def preamble(source, run):
    return [f"Generated by `make tables` (mentank/tables.py) from {source}. Run: {run}. "
            "Edit the generator or the markers, not this block.", ""]


def parasitics_words(config, drawn):
    kinds = {cell["name"]: cell.get("parasitics", "c") for cell in config["cell"]}
    chosen = {kinds.get(name, "c") for name in drawn}
    if chosen == {"rc"}:
        return "capacitance and wire resistance"
    if chosen <= {"c"}:
        return "capacitance only"
    return ", ".join(f"{name} {'with wire resistance' if kinds.get(name) == 'rc' else 'capacitance only'}" for name in drawn)


def legend(config, views):
    drawn, undrawn = drawn_cells(config)
    def view_words(view):
        key = "schematic_cells" if view == "schematic" and drawn and not undrawn else view
        return VIEW_WORDS[key].format(drawn=", ".join(drawn) or "none", undrawn=", ".join(undrawn) or "none",
                                      parasitics=parasitics_words(config, drawn))

    words = {view: view_words(view) for view in sorted(views)}
    return ["", "View: " + "; ".join(f"{view}, {text}" for view, text in words.items()) + "."] if words else []


# Documents
def rewrite(text, make_block):
    """Replace every block between a generated marker and its end marker."""
    lines = text.split("\n")
    out = []
    index = 0
    blocks = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        match = BEGIN.match(line.strip())
        if not match:
            if line.strip().startswith("<!-- generated") or line.strip() == END:
                raise TableError(f"line {index}: a marker that does not parse or has no start: {line.strip()}")
            continue
        end = next((at for at in range(index, len(lines))
                    if lines[at].strip() == END or lines[at].strip().startswith("<!-- generated")), None)
        if end is None or lines[end].strip() != END:
            raise TableError(f"line {index}: no '{END}' after '{line.strip()}'")
        kind, name, bench, names = match.groups()
        out += make_block(kind, name, (bench or "").strip(), names.split())
        out.append(END)
        index = end + 1
        blocks += 1
    return "\n".join(out), blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrite the generated results tables of the documents")
    parser.add_argument("documents", nargs="+", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the values, e.g. 'CI run on a clean clone, 2026-12-24'")
    parser.add_argument("--build", type=Path, default=Path("build/signoff"))
    parser.add_argument("--configs", type=Path, default=Path("signoff"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("tables: error: --run must name the run", file=sys.stderr)
        return 1
    loaded = {}

    def load(name):
        if name not in loaded:
            config = read_config(args.configs / f"{name}.toml")
            rows = {row["name"] for row in config["spec"]}
            path = args.build / name / "spec/values.csv"
            print(f"tables: reading {path}")
            loaded[name] = config, read_values(path, rows), path
        return loaded[name]

    def make_block(kind, name, bench, names):
        config, values, path = load(name)
        command = f"`signoff run signoff/{name}.toml`"
        if kind == "rows":
            return rows_table(config, values, pending, names, f"spec/values.csv of {command}", args.run)
        if kind == "checks":
            return checks_table(path.parent.parent / "report.json", names, f"report.json of {command}", args.run)
        if not bench:
            raise TableError(f"a figures marker of {name} names no bench")
        source = f"the figures that bench {bench} printed in {command}, at each corner without mismatch samples"
        return figures_table(config, values, path.parent, bench, names, source, args.run)

    try:
        pending = read_pending(args.configs / "pending")
        for document in args.documents:
            if not document.is_file():
                raise TableError(f"{document} is missing")
            text, blocks = rewrite(document.read_text(), make_block)
            if not blocks:
                raise TableError(f"{document} has no generated marker")
            document.write_text(text)
            print(f"tables: {document}: {blocks} tables")
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
