#!/usr/bin/env python3
# Range crossings table
import argparse
import os
import re
import sys

import results_table
from results_table import TableError

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CELL_BORDER = re.compile(r"(?<!\\)\|")
VERDICTS = ("met", "missed", "measured", "not measured")


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.code = None
        self.values = {}
        self.verdicts = {}
        self.netlists = set()
        self.failure = None
        self.missed = []


def read_statuses(path, config, rows):
    # Map each line of table.md back to its row by the row's words and limit
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or split_line(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: the first line is not the header {' | '.join(TABLE_HEADER)}")
    labels = {}
    for row in rows:
        labels.setdefault(row.get("about") or row["name"], []).append(row)
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = split_line(line)
        if len(fields) != len(TABLE_HEADER):
            raise TableError(f"{path} line {number}: {len(fields)} cells, not {len(TABLE_HEADER)}")
        label, limit, status = fields[0], fields[1], fields[-1]
        candidates = labels.get(label, [])
        if len(candidates) > 1:
            candidates = [row for row in candidates if limit_words(row) == limit]
        if len(candidates) != 1:
            raise TableError(f"{path} line {number}: no single row of the configuration reads {label!r}")
        statuses[candidates[0]["name"]] = read_status(status, f"{path} line {number}")
    return statuses


def split_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace("\\|", "|") for cell in CELL_BORDER.split(line[1:-1])]


def limit_words(row):
    bounds = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bounds) or "no limit"


def read_status(text, where):
    status = text.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if status not in VERDICTS:
        raise TableError(f"{where}: unknown status {text!r}")
    return status


def read_run(folder, bench, corner, config):
    run = Run(bench, corner)
    stem = os.path.join(folder, f"{bench}.{corner}")
    log = f"{stem}.log"
    rows = [row for row in config.rows if results_table.bench_of(row) == bench]

    # Read the exit code
    try:
        with open(f"{stem}.rc") as handle:
            run.code = int(handle.read().strip())
    except (OSError, ValueError) as error:
        run.failure = f"no exit code ({error})"
        return run

    # Read the values and the verdicts
    try:
        values = results_table.read_values(os.path.join(stem, "spec", "values.csv"), config)
        run.verdicts = read_statuses(os.path.join(stem, "spec", "table.md"), config, config.rows)
    except TableError as error:
        run.failure = f"{error} (exit {run.code}, see {log})"
        return run
    for name, found in values.items():
        stray = sorted({value.where for value in found if value.corner != corner})
        if stray:
            run.failure = f"row {name} has values at {', '.join(stray)}, not at {corner}"
            return run
        run.values[name] = found
        run.netlists |= {value.netlist for value in found}

    # Check that every row of the bench was judged and that the two files agree
    for row in rows:
        name = row["name"]
        verdict = run.verdicts.get(name)
        if verdict is None:
            run.failure = run.failure or f"row {name} is missing from table.md"
        elif verdict == "not measured":
            run.failure = run.failure or f"{not_measured(rows, run.verdicts)} not measured (exit {run.code}, see {log})"
        elif name not in run.values:
            run.failure = run.failure or f"row {name} is {verdict} in table.md but has no value in values.csv"
        elif verdict == "missed" and not row.get("stretch"):
            run.missed.append(name)
    if run.failure:
        return run

    # Hold the exit code to the verdicts, because signoff sim exits 1 on a missed row as well as on a fault
    if run.code != 0 and not run.missed:
        run.failure = f"exit {run.code} with every row met (see {log})"
    elif run.code == 0 and run.missed:
        run.failure = f"exit 0 with row {', '.join(run.missed)} missed"
    return run


def not_measured(rows, verdicts):
    names = [row["name"] for row in rows if verdicts.get(row["name"]) == "not measured"]
    return ("row " if len(names) == 1 else "rows ") + ", ".join(names)


def run_state(run, config):
    if run.failure:
        return f"FAILED to simulate: {run.failure}"
    state = f"row {', '.join(run.missed)} missed" if run.missed else "every row met"
    return f"{state}, {results_table.netlist_text(config, run.netlists)} netlist"


def row_cell(row, run):
    if run.failure:
        return "FAILED, not measured"
    found = run.values[row["name"]]
    value = results_table.worst(row, found)
    text = f"{run.verdicts[row['name']]}, {results_table.number(value.value)} {row.get('unit', '')}".rstrip()
    if value.detail:
        text += f", {value.detail}"
    if len(found) > 1:
        text += f", worst of {len(found)}"
    return text


def main():
    parser = argparse.ArgumentParser(description="Write the range crossings table from the runs of make crossings")
    parser.add_argument("--config", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--schematic-benches", default="",
                        help="benches whose decks load a block's own netlist, so their runs are schematic")
    parser.add_argument("folder")
    parser.add_argument("output")
    arguments = parser.parse_args()
    crossings = arguments.crossings.split()
    benches = arguments.benches.split()

    # Read the configuration and the date of the runs
    try:
        config = results_table.load_config(arguments.config)
    except TableError as error:
        sys.exit(f"crossings_table: {error}")
    definitions = {corner["name"]: corner for corner in config.corners}
    missing = [name for name in crossings if name not in definitions]
    if missing:
        sys.exit(f"crossings_table: {', '.join(missing)} not defined in {arguments.config}")
    known = {results_table.bench_of(row) for row in config.rows}
    missing = [name for name in benches if name not in known]
    if missing:
        sys.exit(f"crossings_table: no row of the configuration is measured by {', '.join(missing)}")
    try:
        with open(os.path.join(arguments.folder, "date")) as handle:
            date = handle.read().strip()
    except OSError as error:
        sys.exit(f"crossings_table: no date of the runs ({error})")
    if not date:
        sys.exit("crossings_table: the date of the runs is empty")

    # Read every run
    runs = {}
    for bench in benches:
        for corner in crossings:
            run = read_run(arguments.folder, bench, corner, config)
            if bench in arguments.schematic_benches.split() and not run.failure:
                run.netlists = {"schematic"}
            runs[bench, corner] = run
            print(f"read {bench} at {corner}: {run_state(run, config)}")

    # Build the table lines
    header = ["Bench", "Row"]
    for name in crossings:
        corner = definitions[name]
        passives = "/".join(sorted({corner.get(key, "typ") for key in ("res", "cap", "hbt")}))
        header.append(f"{name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {passives})")
    table = []
    sources = set()
    for bench in benches:
        table.append([bench, "run"] + [run_state(runs[bench, corner], config) for corner in crossings])
        for corner in crossings:
            run = runs[bench, corner]
            if not run.failure:
                sources.add(f"{results_table.netlist_text(config, run.netlists)} ({bench})")
        for row in config.rows:
            if results_table.bench_of(row) == bench:
                line = [bench, f"{row['name']} ({results_table.limit_text(row)})"]
                table.append(line + [row_cell(row, runs[bench, corner]) for corner in crossings])

    # List the rows whose benches are not run at the crossings
    for row in config.rows:
        bench = results_table.bench_of(row)
        if bench not in benches:
            line = [bench, f"{row['name']} ({results_table.limit_text(row)})"]
            table.append(line + ["not run at the crossings"] * len(crossings))

    # Write the page
    failures = [run for run in runs.values() if run.failure]
    command = f"signoff sim -j 1 --out build/crossings/BENCH.CROSSING {arguments.config} BENCH --corner CROSSING"
    text = [
        ".. Generated by tools/crossings_table.py from the make target crossings; do not edit.",
        "",
        f"The runs below were made by ``make crossings`` on {date}, one ``{command}`` at a time, "
        f"at most two at once. Each cell gives the verdict on the row at that crossing and its worst value, "
        f"read from the run's spec/values.csv and spec/table.md.",
        "",
    ]
    if sources:
        text += [f"Netlists simulated: {', '.join(sorted(sources))}.", ""]
    if failures:
        text += [f"{len(failures)} of {len(runs)} runs failed to simulate.", ""]
    else:
        text += [f"All {len(runs)} runs simulated.", ""]
    text.append(results_table.render_rst(header, table))
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text))
    print(f"wrote {arguments.output}: {len(table)} lines, {len(failures)} failed runs")

    # Fail on any run that did not simulate
    for run in failures:
        print(f"crossings_table: {run.bench} at {run.corner} failed: {run.failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
