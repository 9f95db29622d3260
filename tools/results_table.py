#!/usr/bin/env python3
# Result tables from signoff's values files
import argparse
import csv
import math
import os
import re
import sys
import tomllib

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = {"schematic", "layout", "configured"}
VERDICTS = ("met", "missed", "measured", "not measured")
CELL_BORDER = re.compile(r"(?<!\\)\|")
NOT_MEASURED = "not measured"
NOT_SPECIFIED = "not specified"
GENERATOR = "tools/results_table.py --crossings"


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


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.code = None
        self.values = {}
        self.verdicts = {}
        self.netlists = set()
        self.missed = []
        self.failure = None


def read_config(path, root=".", seen=None):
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
        more = read_config(os.path.join(root, included), root, seen)
        corners += more.corners
        rows += more.rows
        parasitics = parasitics or more.parasitics
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    parasitics = parasitics or config.get("library", {}).get("parasitics")
    return Config(corners, rows, parasitics)


def read_values(path, config):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, newline="", errors="replace") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise TableError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")

    # Check every line against the configuration
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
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


def read_statuses(path, config):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != STATUS_COLUMNS:
        raise TableError(f"{path}: the first line is not the header {' | '.join(STATUS_COLUMNS)}")

    # Map each line back to its row by the row's words, and by its limit where two rows share them
    labels = {}
    for row in config.rows:
        labels.setdefault(row.get("about") or row["name"], []).append(row)
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number}"
        cells = split_cells(line)
        if len(cells) != len(STATUS_COLUMNS):
            raise TableError(f"{where}: {len(cells)} cells, not {len(STATUS_COLUMNS)}")
        candidates = labels.get(cells[0], [])
        if len(candidates) > 1:
            candidates = [row for row in candidates if status_limit(row) == cells[1]]
        if len(candidates) != 1:
            raise TableError(f"{where}: no single row of the configuration reads {cells[0]!r}")
        status = cells[-1].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in VERDICTS:
            raise TableError(f"{where}: unknown status {cells[-1]!r}")
        statuses[candidates[0]["name"]] = status
    return statuses


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace("\\|", "|") for cell in CELL_BORDER.split(line[1:-1])]


def status_limit(row):
    bounds = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bounds) or "no limit"


def bench_of(row):
    return row["figure"].split(".")[0]


def held_corners(config, row):
    # A mismatch row with no corner list of its own is held at the typical corner alone
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in config.corners
                   if corner.get("process") == "tt" and all(corner.get(key, "typ") == "typ" for key in ("res", "cap", "hbt"))]
        return typical[:1] or config.corner_names[:1]
    return list(config.corner_names)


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
    # In a configuration of kind models, signoff calls the extracted layout "configured" when parasitics are set
    names = set()
    for word in words:
        if word == "layout" or (word == "configured" and config.parasitics):
            names.add("extracted")
        else:
            names.add(word)
    return ", ".join(sorted(names))


def check_known(names, known, what):
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TableError(f"no {what} {', '.join(unknown)} in the configuration")


def result_lines(config, values, rows, corners, schematic):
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


def read_run(folder, bench, corner, config):
    run = Run(bench, corner)
    try:
        check_run(run, os.path.join(folder, f"{bench}.{corner}"), config)
    except TableError as error:
        run.failure = str(error)
    return run


def check_run(run, stem, config):
    log = f"{stem}.log"
    rows = [row for row in config.rows if bench_of(row) == run.bench]

    # Read the exit code
    try:
        with open(f"{stem}.rc") as handle:
            run.code = int(handle.read().strip())
    except (OSError, ValueError) as error:
        raise TableError(f"no exit code ({error})")

    # Read the values and the verdicts
    try:
        run.values = read_values(os.path.join(stem, "spec", "values.csv"), config)
        run.verdicts = read_statuses(os.path.join(stem, "spec", "table.md"), config)
    except TableError as error:
        raise TableError(f"{error} (exit {run.code}, see {log})")
    for name, found in run.values.items():
        stray = sorted({value.where for value in found if value.corner != run.corner})
        if stray:
            raise TableError(f"row {name} has values at {', '.join(stray)}, not at {run.corner}")
        run.netlists |= {value.netlist for value in found}

    # Check that every row of the bench was judged and that the two files agree
    for row in rows:
        name = row["name"]
        verdict = run.verdicts.get(name)
        if verdict is None:
            raise TableError(f"row {name} is missing from table.md")
        if verdict == NOT_MEASURED:
            names = [row["name"] for row in rows if run.verdicts.get(row["name"]) == NOT_MEASURED]
            raise TableError(f"{'row' if len(names) == 1 else 'rows'} {', '.join(names)} not measured "
                             f"(exit {run.code}, see {log})")
        if name not in run.values:
            raise TableError(f"row {name} is {verdict} in table.md but has no value in values.csv")
        if verdict == "missed" and not row.get("stretch"):
            run.missed.append(name)

    # Hold the exit code to the verdicts, because signoff sim exits 1 on a missed row as well as on a fault
    if run.code != 0 and not run.missed:
        raise TableError(f"exit {run.code} with every row met (see {log})")
    if run.code == 0 and run.missed:
        raise TableError(f"exit 0 with row {', '.join(run.missed)} missed")


def run_state(run, config):
    if run.failure:
        return f"FAILED to simulate: {run.failure}"
    state = f"row {', '.join(run.missed)} missed" if run.missed else "every row met"
    return f"{state}, {netlist_text(config, run.netlists)} netlist"


def crossing_cell(row, run):
    if run.failure:
        return "FAILED, not measured"
    found = run.values[row["name"]]
    value = worst(row, found)
    text = f"{run.verdicts[row['name']]}, {number(value.value)} {row.get('unit', '')}".rstrip()
    if value.detail:
        text += f", {value.detail}"
    if len(found) > 1:
        text += f", worst of {len(found)}"
    return text


def crossings_page(config, config_path, runs, crossings, benches, date):
    definitions = {corner["name"]: corner for corner in config.corners}
    header = ["Bench", "Row"]
    for name in crossings:
        corner = definitions[name]
        passives = "/".join(sorted({corner.get(key, "typ") for key in ("res", "cap", "hbt")}))
        header.append(f"{name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {passives})")

    # List each bench's run line and rows, then the rows not run at the crossings
    lines = []
    sources = set()
    for bench in benches:
        lines.append([bench, "run"] + [run_state(runs[bench, corner], config) for corner in crossings])
        sources |= {f"{netlist_text(config, runs[bench, corner].netlists)} ({bench})"
                    for corner in crossings if not runs[bench, corner].failure}
        for row in config.rows:
            if bench_of(row) == bench:
                lines.append([bench, f"{row['name']} ({limit_text(row)})"]
                             + [crossing_cell(row, runs[bench, corner]) for corner in crossings])
    for row in config.rows:
        if bench_of(row) not in benches:
            lines.append([bench_of(row), f"{row['name']} ({limit_text(row)})"]
                         + ["not run at the crossings"] * len(crossings))

    # Write the page
    failures = sum(bool(run.failure) for run in runs.values())
    command = f"signoff sim -j 1 --out build/crossings/BENCH.CROSSING {config_path} BENCH --corner CROSSING"
    text = [
        f".. Generated by {GENERATOR} from the make target crossings; do not edit.",
        "",
        f"The runs below were made by ``make crossings`` on {date}, one ``{command}`` at a time, "
        f"at most two at once. Each cell gives the verdict on the row at that crossing and its worst value, "
        f"read from the run's spec/values.csv and spec/table.md.",
        "",
    ]
    if sources:
        text += [f"Netlists simulated: {', '.join(sorted(sources))}.", ""]
    if failures:
        text += [f"{failures} of {len(runs)} runs failed to simulate.", ""]
    else:
        text += [f"All {len(runs)} runs simulated.", ""]
    text.append(render_rst(header, lines))
    return lines, "\n".join(text)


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


def result_table(arguments, config):
    rows = config.rows
    if arguments.rows:
        check_known(names(arguments.rows), config.row_names, "row")
        rows = [row for row in rows if row["name"] in names(arguments.rows)]
    if arguments.benches:
        check_known(names(arguments.benches), {bench_of(row) for row in config.rows}, "row of bench")
        rows = [row for row in rows if bench_of(row) in names(arguments.benches)]
    corners = names(arguments.corners) or config.corner_names
    check_known(corners, config.corner_names, "corner")

    path = os.path.join(arguments.folder, "spec", "values.csv")
    values = read_values(path, config)
    print(f"read {sum(map(len, values.values()))} values of {len(values)} rows from {path}", file=sys.stderr)
    header, lines = result_lines(config, values, rows, corners, set(names(arguments.schematic_benches)))
    missing = sum(line[-1] == NOT_MEASURED for line in lines)
    render = render_rst if arguments.format == "rst" else render_markdown
    return render(header, lines), f"{len(lines)} rows, {missing} not measured", []


def crossings_table(arguments, config):
    crossings, benches = names(arguments.crossings), names(arguments.benches)
    check_known(crossings, config.corner_names, "corner")
    check_known(benches, {bench_of(row) for row in config.rows}, "row of bench")
    try:
        with open(os.path.join(arguments.folder, "date")) as handle:
            date = handle.read().strip()
    except OSError as error:
        raise TableError(f"no date of the runs ({error})")
    if not date:
        raise TableError("the date of the runs is empty")

    # Read every run
    runs = {}
    for bench in benches:
        for corner in crossings:
            run = read_run(arguments.folder, bench, corner, config)
            if bench in names(arguments.schematic_benches) and not run.failure:
                run.netlists = {"schematic"}
            runs[bench, corner] = run
            print(f"read {bench} at {corner}: {run_state(run, config)}", file=sys.stderr)

    lines, text = crossings_page(config, arguments.config, runs, crossings, benches, date)
    failures = [f"{run.bench} at {run.corner} failed: {run.failure}" for run in runs.values() if run.failure]
    return text, f"{len(lines)} lines, {len(failures)} failed runs", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the worst value of each row from the output folders of signoff")
    parser.add_argument("--config", required=True, help="the configuration that the runs used")
    parser.add_argument("--format", choices=["rst", "md"], default="rst")
    parser.add_argument("--rows", action="append", help="only these rows (commas or spaces between names)")
    parser.add_argument("--benches", action="append",
                        help="only the rows of these benches; with --crossings, the benches that were run")
    parser.add_argument("--corners", action="append", help="only these corner columns")
    parser.add_argument("--crossings", action="append",
                        help="write the range crossings page from the runs BENCH.CROSSING of these crossings in FOLDER")
    parser.add_argument("--root", default=".", help="the project's root, against which includes are read")
    parser.add_argument("--schematic-benches", action="append",
                        help="benches whose decks load a block's own netlist, so their rows are schematic")
    parser.add_argument("--output", help="write here in place of the standard output")
    parser.add_argument("folder", help="the output folder of signoff sim or signoff run, or of make crossings")
    arguments = parser.parse_args(argv)
    if arguments.crossings and (arguments.rows or arguments.corners or arguments.format != "rst"):
        parser.error("--crossings writes an rst page of every row, so --rows, --corners and --format md do not apply")
    if arguments.crossings and not arguments.benches:
        parser.error("--crossings needs --benches")

    try:
        config = read_config(arguments.config, arguments.root)
        write = crossings_table if arguments.crossings else result_table
        text, summary, failures = write(arguments, config)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1

    # Write the table to its file or the standard output
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
        print(f"wrote {arguments.output}: {summary}", file=sys.stderr)
    else:
        sys.stdout.write(text)
        print(summary, file=sys.stderr)

    # Fail on any run that did not simulate
    for failure in failures:
        print(f"results_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
