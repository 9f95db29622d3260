#!/usr/bin/env python3
# Result tables from signoff's values files
import argparse
import csv
import math
import os
import sys
import tomllib

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
NOT_MEASURED = "not measured"
NOT_SPECIFIED = "not specified"


class TableError(Exception):
    pass


class Config:
    def __init__(self, corners, rows, parasitics):
        self.corners = corners
        self.rows = rows
        self.parasitics = parasitics
        self.corner_names = [corner["name"] for corner in corners]
        self.row_names = {row["name"]: row for row in rows}


class Value:
    def __init__(self, row, where, value, unit, netlist):
        self.row = row
        self.where = where
        self.value = value
        self.unit = unit
        self.netlist = netlist
        self.corner = where.split(",")[0].split()[0]

    @property
    def detail(self):
        # Keep what signoff wrote after the corner name (conditions, sample, statistic)
        return self.where[len(self.corner):].lstrip(", ")


def load_config(path, root=".", seen=None):
    seen = seen if seen is not None else set()
    if os.path.abspath(path) in seen:
        raise TableError(f"{path} is included twice")
    seen.add(os.path.abspath(path))
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration {path}: {error}")

    # Follow the includes first, as signoff adds them up
    corners, rows, parasitics = [], [], None
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = load_config(os.path.join(root, included), root, seen)
        corners += more.corners
        rows += more.rows
        parasitics = parasitics or more.parasitics
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    parasitics = parasitics or config.get("library", {}).get("parasitics")
    return Config(corners, rows, parasitics)


def bench_of(row):
    return row["figure"].split(".")[0]


def held_corners(config, row):
    # Give the corners at which a row is held: a mismatch row with no list of its own is held at the typical corner
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in config.corners
                   if corner.get("process") == "tt" and all(corner.get(key, "typ") == "typ" for key in ("res", "cap", "hbt"))]
        return typical[:1] or config.corner_names[:1]
    return list(config.corner_names)


def read_values(path, config):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="", errors="replace") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line is not {','.join(COLUMNS)}")

    # Check every line against the configuration
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        name, place, text, unit, netlist = fields
        if name not in config.row_names:
            raise TableError(f"{where}: row {name!r} is not in the configuration")
        if not place.strip():
            raise TableError(f"{where}: no corner")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise TableError(f"{where}: value {text} is not finite")
        expected = config.row_names[name].get("unit", "")
        if unit != expected:
            raise TableError(f"{where}: unit {unit!r}, the configuration gives {expected!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{where}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        found = Value(name, place, value, unit, netlist)
        if found.corner not in config.corner_names:
            raise TableError(f"{where}: corner {found.corner!r} is not in the configuration")
        values.setdefault(name, []).append(found)
    return values


def margin(row, value):
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    return min(bounds) if bounds else -value


def worst(row, values):
    # Take the value nearest its limit, or beyond it the furthest; the first one wins a tie
    return min(values, key=lambda found: margin(row, found.value)) if values else None


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(bounds) or "no limit"
    return text + (", stretch" if row.get("stretch") else "")


def netlist_text(config, words):
    # Name the netlist. In a configuration of kind models, signoff calls the extracted layout "configured" when
    # parasitics are set.
    names = set()
    for word in words:
        if word == "layout" or (word == "configured" and config.parasitics):
            names.add("extracted")
        else:
            names.add(word)
    return ", ".join(sorted(names))


def select_rows(config, rows=None, benches=None):
    chosen = list(config.rows)
    if rows:
        unknown = [name for name in rows if name not in config.row_names]
        if unknown:
            raise TableError(f"no row {', '.join(unknown)} in the configuration")
        chosen = [row for row in chosen if row["name"] in rows]
    if benches:
        known = {bench_of(row) for row in config.rows}
        unknown = [name for name in benches if name not in known]
        if unknown:
            raise TableError(f"no row of bench {', '.join(unknown)} in the configuration")
        chosen = [row for row in chosen if bench_of(row) in benches]
    return chosen


def table_lines(config, values, rows, corners, schematic=()):
    header = ["Row", "Limit"] + corners + ["Worst corner", "Netlist"]
    lines = []
    for row in rows:
        found = values.get(row["name"], [])
        held = held_corners(config, row)
        line = [row["name"], limit_text(row)]

        # Fill one cell for each corner
        for corner in corners:
            here = [value for value in found if value.corner == corner]
            if here:
                line.append(number(worst(row, here).value))
            elif corner in held:
                line.append(NOT_MEASURED)
            else:
                line.append(NOT_SPECIFIED)

        # Name the worst corner and the netlist
        if found:
            source = "schematic" if bench_of(row) in schematic else netlist_text(config, {value.netlist for value in found})
            line += [worst(row, found).corner, source]
        else:
            line += [NOT_MEASURED, NOT_MEASURED]
        lines.append(line)
    return header, lines


def rst_cell(text):
    return text.replace("\n", " ").replace("|", "/").replace("`", "'").replace("*", "\\*")


def render_rst(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {rst_cell(line[0])}")
        text += [f"     - {rst_cell(entry)}" for entry in line[1:]]
    return "\n".join(text) + "\n"


def render_markdown(header, lines):
    def joined(line):
        return "| " + " | ".join(entry.replace("|", "\\|") for entry in line) + " |"
    text = [joined(header), "|" + "---|" * len(header)]
    text += [joined(line) for line in lines]
    return "\n".join(text) + "\n"


def names(texts):
    return [name for text in texts or [] for name in text.replace(",", " ").split()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst value of each row at each corner from an output folder of signoff")
    parser.add_argument("--config", required=True, help="the configuration that the run used")
    parser.add_argument("--format", choices=["rst", "md"], default="rst")
    parser.add_argument("--rows", action="append", help="only these rows (commas or spaces between names)")
    parser.add_argument("--benches", action="append", help="only the rows of these benches")
    parser.add_argument("--corners", action="append", help="only these corner columns")
    parser.add_argument("--root", default=".", help="the project's root, against which includes are read")
    parser.add_argument("--schematic-benches", action="append",
                        help="benches whose decks load a block's own netlist, so their rows are schematic")
    parser.add_argument("--output", help="write here in place of the standard output")
    parser.add_argument("folder", help="the output folder of signoff sim or signoff run")
    arguments = parser.parse_args(argv)

    try:
        # Read the configuration and the values
        config = load_config(arguments.config, arguments.root)
        rows = select_rows(config, names(arguments.rows), names(arguments.benches))
        corners = names(arguments.corners) or config.corner_names
        unknown = [name for name in corners if name not in config.corner_names]
        if unknown:
            raise TableError(f"no corner {', '.join(unknown)} in the configuration")
        path = os.path.join(arguments.folder, "spec", "values.csv")
        values = read_values(path, config)
        print(f"read {sum(map(len, values.values()))} values of {len(values)} rows from {path}", file=sys.stderr)

        # Build and write the table
        header, lines = table_lines(config, values, rows, corners, set(names(arguments.schematic_benches)))
        text = (render_rst if arguments.format == "rst" else render_markdown)(header, lines)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    missing = sum(line[-1] == NOT_MEASURED for line in lines)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
        print(f"wrote {arguments.output}: {len(lines)} rows, {missing} not measured", file=sys.stderr)
    else:
        sys.stdout.write(text)
        print(f"{len(lines)} rows, {missing} not measured", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
