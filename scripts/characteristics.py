#!/usr/bin/env python3
"""Electrical characteristics table from the folders of a whole signoff run."""
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/labhar.toml", "signoff/labhar_rect.toml"]
SCRIPT = "scripts/characteristics.py"
COLUMNS = ["Row", "Description", "Min", "Max"]

# drawn blocks by the name the table gives them
BLOCKS = {"labhar_rect": "rectifier"}

# Includes that stand in for a drawn block with a fit to its extracted netlist,
# keyed by path from the project root and giving the block fitted.
FITS = {"benches/rect_thevenin.inc": "labhar_rect"}

# Command benches whose figures come from the model or the logic tools rather
# than from the cells' netlists. {cells} is the label of the bench's own cell list.
COMMANDS = {
    "model": "model against {cells}",
    "model_charge": "model",
    "logic": "logic",
    "flow": "logic",
}


class RunError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None


def read_config(path, root):
    """Name, corners, rows, cells and benches of a configuration; those of included files come first."""
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows, cells, benches, library = [], [], [], [], {}
    for include in includes:
        included = read_config(root / include, root)
        corners += included["corners"]
        rows += included["rows"]
        cells += included["cells"]
        benches += included["benches"]
        library = included["library"] or library
    corners += [(corner["name"], corner.get("process")) for corner in config.get("corner", [])]
    source = "specification" if path.name.endswith(".limits.toml") else "project"
    rows += [dict(row, set=source) for row in config.get("spec", [])]
    cells += config.get("cell", [])
    benches += config.get("bench", [])
    library = config.get("library", library)
    return {"name": config.get("name", path.name.removesuffix(".toml")), "corners": corners, "rows": rows,
            "cells": cells, "benches": benches, "library": library, "path": path}


def row_corners(row, corners):
    """Corners that a row names; mismatch samples run at the typical corners."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [name for name, process in corners if process == "tt"]
    return [name for name, _ in corners]


# sources

def drawn_cells(config):
    """Each cell of the configuration and whether it is drawn. A [[cell]] layout of ""
    takes the library's layout away."""
    library = config["library"]
    cells = {name: bool(library.get("layout")) for name in library.get("cells", [])}
    for cell in config["cells"]:
        if "name" not in cell:
            raise RunError(f"{config['path']}: a [[cell]] has no name")
        cells[cell["name"]] = bool(cell.get("layout", library.get("layout")))
    return cells


def include_path(argument, parent, root):
    text = argument.strip("'\"")
    if text.startswith("$ROOT/"):
        return root / text.removeprefix("$ROOT/")
    if "$" in text or text.startswith("~"):
        raise RunError(f"{parent}: cannot resolve the include {argument}")
    return (parent.parent / text).resolve()


def read_deck(path, root, title, subcircuits, top, seen):
    """Instances of a deck and its includes into top, and those of each subcircuit into subcircuits."""
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read the deck {path}: {error}") from None

    lines = []
    for number, line in enumerate(text.splitlines()):
        if title and number == 0:
            continue
        line = re.sub(r";.*|\s\$\s.*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    scope, control = top, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise RunError(f"{path}: an include without a file")
            child = include_path(words[1], path, root)
            read_deck(child, root, False, subcircuits, scope, seen)
        elif keyword == ".subckt":
            if len(words) < 2:
                raise RunError(f"{path}: a .subckt without a name")
            scope = subcircuits.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            scope = top
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if "params:" in (word.lower() for word in names):
                names = names[:[word.lower() for word in names].index("params:")]
            if not names:
                raise RunError(f"{path}: instance {words[0]} names no subcircuit")
            scope.append(names[-1].lower())


def deck_cells(path, cells, root):
    """Cells of the configuration that a deck reaches, and the files it reads."""
    subcircuits, top, seen = {}, [], set()
    read_deck(path, root, True, subcircuits, top, seen)
    names = {cell.lower(): cell for cell in cells}
    own = sorted(set(subcircuits) & set(names))
    if own:
        raise RunError(f"{path} defines {', '.join(own)} itself, not the netlist that signoff gives")

    # walk down from the top level, through the deck's own subcircuits
    used, pending, visited = set(), list(top), set()
    while pending:
        name = pending.pop()
        if name in names:
            used.add(names[name])
        elif name in subcircuits and name not in visited:
            visited.add(name)
            pending += subcircuits[name]
    return used, seen


def cells_label(bench, used, fitted, drawn):
    def names(group):
        unknown = [cell for cell in group if cell not in BLOCKS]
        if unknown:
            raise RunError(f"bench {bench}: drawn cell {', '.join(unknown)} has no name in the table")
        return " and ".join(BLOCKS[cell] for cell in group)

    extracted = [cell for cell in drawn if cell in used]
    fits = [cell for cell in drawn if cell in fitted]
    if extracted and len(extracted) == len(used) and not fits:
        return "extracted"
    label = "schematic"
    if extracted:
        label += f" with the extracted {names(extracted)}"
    if fits:
        label += f" fed from a fit of the extracted {names(fits)}"
    return label


def bench_source(bench, config, root):
    cells = drawn_cells(config)
    drawn = [name for name, layout in cells.items() if layout]
    name = bench.get("name")
    if not name:
        raise RunError(f"{config['path']}: a [[bench]] has no name")

    if "deck" in bench:
        try:
            used, read = deck_cells(root / bench["deck"], cells, root)
        except RunError as error:
            raise RunError(f"bench {name}: {error}") from None
        if not used:
            raise RunError(f"bench {name}: {bench['deck']} uses no cell of {config['name']}")
        fitted = set()
        for fit, cell in FITS.items():
            if (root / fit).resolve() in read:
                if cell not in drawn:
                    raise RunError(f"bench {name}: {fit} fits {cell}, which {config['name']} does not draw")
                fitted.add(cell)
        return cells_label(name, used, fitted, drawn)

    if "command" not in bench:
        raise RunError(f"bench {name} has neither a deck nor a command")
    listed = bench.get("cell", [])
    if isinstance(listed, str):
        listed = [listed]
    unknown = [cell for cell in listed if cell not in cells]
    if unknown:
        raise RunError(f"bench {name}: {', '.join(unknown)} is not a cell of {config['name']}")
    if name in COMMANDS and "{cells}" not in COMMANDS[name]:
        return COMMANDS[name]
    if not listed:
        raise RunError(f"bench {name}: a command with no cell list and no label of its own")
    label = cells_label(name, set(listed), set(), drawn)
    return COMMANDS.get(name, "{cells}").format(cells=label)


def bench_sources(config, root):
    return {bench.get("name"): bench_source(bench, config, root) for bench in config["benches"]}


# run folder

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        messages = {item["name"]: item["text"] for item in items}
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path} is not a signoff report with a spec check ({error!r})") from None
    for note in notes:
        match = re.match(r"stretch row (\S+), not measured: (.*)", note)
        if match:
            messages[match[1]] = match[2]
    return messages


def read_values(folder, corners):
    """Figures by row and corner, as (where, value, unit, netlist) in the order of the file."""
    path = folder / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: the header is not row,where,value,unit,netlist")

    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise RunError(f"{path}:{number}: {len(line)} fields, expected 5")
        row, where, value, unit, netlist = line
        corner, _, point = where.partition(" ")
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not finite:
            raise RunError(f"{path}:{number}: value {value!r} is not a number")
        if corner not in corners:
            raise RunError(f"{path}:{number}: corner {corner!r} is not one of {', '.join(corners)}")
        if not netlist:
            raise RunError(f"{path}:{number}: no netlist")
        figures.setdefault(row, {}).setdefault(corner, []).append((point, value, unit, netlist))
    return figures


# table cells

def quantity(value, unit):
    return f"{value} {unit}".strip()


def limit(row, key):
    if key not in row:
        return ""
    return quantity(f"{row[key]:g}", row.get("unit", ""))


def merge_repeats(points):
    """One figure per point. A bench that prints a figure twice (a measure, then its echo)
    leaves it twice at one point, and the copy with the most digits stands for both."""
    merged = {}
    for point in points:
        merged.setdefault(point[0], []).append(point)
    kept = []
    for where, repeats in merged.items():
        first = float(repeats[0][1])
        for other in repeats[1:]:
            if abs(float(other[1]) - first) > 1e-4 * max(abs(first), 1e-12):
                raise RunError(f"figures {repeats} differ at one point")
        kept.append(max(repeats, key=lambda point: len(point[1])))
    return kept


def figure_cell(points):
    """One corner's figures: a range over mismatch samples, each value at its point, or one value."""
    points = merge_repeats(points)
    samples = [point for point in points if re.fullmatch(r"sample \d+", point[0])]
    if samples and len(samples) == len(points):
        least = min(samples, key=lambda point: float(point[1]))
        greatest = max(samples, key=lambda point: float(point[1]))
        return (f"{quantity(least[1], least[2])} to {quantity(greatest[1], greatest[2])} "
                f"({len(samples)} samples)")
    if len(points) == 1 and not points[0][0]:
        return quantity(points[0][1], points[0][2])
    if any(not point[0] for point in points):
        raise RunError(f"figures {points} mix a plain corner with points")
    return ", ".join(f"{quantity(value, unit)} ({where})" for where, value, unit, _ in points)


def table_rows(config, messages, figures, sources, label):
    corners = [name for name, _ in config["corners"]]
    unknown = sorted(set(figures) - {row["name"] for row in config["rows"]})
    if unknown:
        raise RunError(f"the run has figures for rows that {config['name']} does not list: {', '.join(unknown)}")

    rows = []
    for row in config["rows"]:
        name = row["name"]
        measured = figures.get(name, {})
        if not measured and name not in messages:
            raise RunError(f"row {name}: the run gives neither a figure nor a message")
        wanted = row_corners(row, config["corners"])
        cells = []
        for corner in corners:
            if corner in measured:
                cells.append(figure_cell(measured[corner]))
            elif corner in wanted:
                message = messages.get(name, "the run gave no figure at this corner")
                cells.append(f"not measured: {message}")
            else:
                cells.append("n/a")
        bench = str(row.get("figure", "")).partition(".")[0]
        if not bench:
            raise RunError(f"row {name} names no figure")
        if bench in sources:
            source = sources[bench]
        elif measured:
            raise RunError(f"row {name} has figures, but {config['name']} has no bench {bench}")
        else:
            source = ""
        title = f"{name} (stretch)" if row.get("stretch") else name
        rows.append([title, row.get("about", ""), limit(row, "min"), limit(row, "max"),
                     *cells, source, label])
    return rows


# reStructuredText

def cell_text(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|").replace("`", "\\`")


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            marker = "* -" if index == 0 else "  -"
            lines.append(f"   {marker} {cell_text(cell)}".rstrip())
    return lines


def render(tables, label, folders):
    runs = ", ".join(str(folder) for folder in folders)
    lines = [f".. Generated by {SCRIPT} from {label} (run folders {runs}). Do not edit.", ""]
    lines.append("Figures and limits stand side by side as the run gives them. "
                 "A range is the least and greatest of the mismatch samples, "
                 "and n/a marks a corner that the row does not name. "
                 "Source names what the bench simulated: the extracted netlist of a drawn block, "
                 "the schematics of the others, the real-number model, "
                 "or the trim register's logic and flow.")
    for caption, header, rows in tables:
        lines += [""] + list_table(caption, header, rows)
    return "\n".join(lines) + "\n"


def characteristics(configs, runs, label, root):
    tables, folders = [], []
    for config_path in configs:
        config = read_config(root / config_path, root)
        folder = runs / config["name"]
        if not folder.is_dir():
            raise RunError(f"run folder {folder} is missing")
        messages = read_report(folder)
        corners = [name for name, _ in config["corners"]]
        figures = read_values(folder, corners)
        sources = bench_sources(config, root)
        rows = table_rows(config, messages, figures, sources, label)
        header = COLUMNS + corners + ["Source", "Run"]
        for source in ("specification", "project"):
            chosen = [cells for cells, row in zip(rows, config["rows"]) if row["set"] == source]
            if chosen:
                tables.append((f"{config['name']}, {source} rows", header, chosen))
        folders.append(folder)
    return tables, folders


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="the run, e.g. 'signoff run on a clean clone of revision abc1234'")
    parser.add_argument("--runs", default="build/signoff", help="folder holding one run folder per configuration")
    parser.add_argument("--config", action="append", help="configuration (default: both of LABHAR)")
    parser.add_argument("--out", default="doc/characteristics.rst")
    arguments = parser.parse_args()

    runs = pathlib.Path(arguments.runs)
    try:
        tables, folders = characteristics(arguments.config or CONFIGS, runs, arguments.label, ROOT)
    except RunError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.write_text(render(tables, arguments.label, folders))
    print(f"characteristics: wrote {out} from {', '.join(str(folder) for folder in folders)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
