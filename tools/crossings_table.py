#!/usr/bin/env python3
# Range crossings table
import argparse
import glob
import os
import re
import sys
import tomllib

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<mismatch> mismatch)?: (?P<body>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE_ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>\S.*)$")
MORE = re.compile(r"^(?P<item>.*) and (?P<count>\d+) more$")
LOG_FIGURE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>[-+0-9.eE]+|nan|inf)(\s.*)?$")
SAMPLES = re.compile(r"(3sigma|sigma|mean|sigma/mean) of \d+ samples")


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.figures = {}
        self.rows = {}
        self.failure = None
        self.source = None
        self.missed = False
        self.notes = []


def load_config(path, seen=None):
    # Follow the includes and collect corners and rows
    seen = seen or set()
    if path in seen:
        sys.exit(f"crossings_table: {path} is included twice")
    seen.add(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows = [], []
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(included, seen)
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def hidden_figures(directory, shown, count):
    # Read the figures that signoff left off its summary from the run's own logs
    values = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(directory, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = LOG_FIGURE.match(line.strip())
                if match and match["name"] not in shown:
                    values.setdefault(match["name"], []).append(match["value"])
    if len(values) != count:
        return None
    figures = {}
    for name, found in values.items():
        numbers = [float(value) for value in found]
        if len(numbers) == 1:
            figures[name] = found[0]
        else:
            figures[name] = f"{min(numbers):.5g}..{max(numbers):.5g}"
    return figures


def read_figures(run, body, directory):
    # Split the summary into name=value items
    items = body.split(", ")
    more = MORE.match(items[-1])
    hidden = 0
    if more:
        items[-1] = more["item"]
        hidden = int(more["count"])
    for item in items:
        match = FIGURE_ITEM.match(item)
        if not match:
            run.failure = body.split("; see ")[0]
            return
        run.figures[match["name"]] = match["value"]
    if hidden:
        extra = hidden_figures(directory, run.figures, hidden)
        if extra is None:
            run.failure = f"{hidden} figures left off the summary could not be read from the run's log"
            return
        run.figures.update(extra)


def read_run(folder, bench, corner):
    run = Run(bench, corner)
    stem = os.path.join(folder, f"{bench}.{corner}")

    # Check the exit code and log
    try:
        with open(stem + ".rc") as handle:
            code = int(handle.read().strip())
        with open(stem + ".log", errors="replace") as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except (OSError, ValueError) as error:
        run.failure = f"no exit code or log ({error})"
        return run

    # Read each line of the log
    summary = False
    for line in lines:
        figure = FIGURE_LINE.match(line)
        row = ROW_LINE.match(line)
        if figure and figure["bench"] == bench and figure["corner"] == corner and not summary:
            summary = True
            read_figures(run, figure["body"], os.path.join(stem, "spec", bench, corner))
        elif row:
            status = row["status"]
            if status.startswith("met"):
                verdict = "met"
            elif status.startswith("missed"):
                verdict = "missed"
                run.missed = True
            elif status.startswith("not measured"):
                verdict = "not measured"
                run.failure = run.failure or row["detail"].split(": ", 1)[-1].split("; see ")[0]
            else:
                verdict = None
                run.failure = run.failure or f"unread row line: {line}"
            run.rows[row["row"]] = (verdict, row["detail"])
        elif line.lower().startswith("note:"):
            run.notes.append(line.split(":", 1)[1].strip())
        elif line.startswith("Not a sign-off."):
            run.source = netlist_source(stem)
        else:
            run.failure = run.failure or f"unread line: {line}"

    # Name the reason for a failed run
    if run.failure:
        return run
    if not summary:
        run.failure = "no figures printed"
    elif run.source is None:
        run.failure = f"signoff sim stopped before its last line (exit {code})"
    elif code != 0 and not run.missed:
        run.failure = f"exit {code} with every row met"
    elif code == 0 and run.missed:
        run.failure = "exit 0 with a row missed"
    return run


def row_cell(verdict, detail):
    # Give the verdict and the figure that it judged
    figure = detail.split(" (")[0]
    samples = SAMPLES.search(detail)
    if samples:
        figure += f", {samples.group(0)}"
    return f"{verdict}, {figure}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']}{unit}")
    text = " and ".join(bounds)
    return text + (", stretch" if row.get("stretch") else "")


def cell(text):
    # Keep one table cell on one line
    return text.replace("\n", " ").replace("|", "/").replace("`", "'").replace("*", "\\*")


def netlist_source(stem):
    # Name the view that the run simulated: a block bench places no rapldo_core
    decks = sorted(glob.glob(os.path.join(stem, "spec", "*", "*", "run.sp")))
    if not decks:
        return "unknown netlist"
    with open(decks[0], errors="replace") as handle:
        deck = handle.read()
    if not re.search(r"^x\S*\s.*\brapldo_core\s*$", deck, re.IGNORECASE | re.MULTILINE):
        return "block schematic"
    with open(os.path.join(os.path.dirname(decks[0]), "cells.spice"), errors="replace") as handle:
        return "extracted core" if "extracted by Magic" in handle.read(4096) else "schematic core"


def main():
    parser = argparse.ArgumentParser(description="Write the range crossings table from the runs of make crossings")
    parser.add_argument("--config", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("folder")
    parser.add_argument("output")
    arguments = parser.parse_args()
    crossings = arguments.crossings.split()
    benches = arguments.benches.split()

    # Read the configuration and the date of the runs
    corners, rows = load_config(arguments.config)
    definitions = {corner["name"]: corner for corner in corners}
    missing = [name for name in crossings if name not in definitions]
    if missing:
        sys.exit(f"crossings_table: {', '.join(missing)} not defined in {arguments.config}")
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
            run = read_run(arguments.folder, bench, corner)
            runs[bench, corner] = run
            if run.failure:
                state = f"failed: {run.failure}"
            else:
                state = "rows missed" if run.missed else "every row met"
            print(f"read {bench} at {corner}: {state}")

    # Build the table lines
    header = ["Bench", "Figure or row"]
    for name in crossings:
        corner = definitions[name]
        passives = "/".join(sorted({corner.get(key, "typ") for key in ("res", "cap", "hbt")}))
        header.append(f"{name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {passives})")
    table = []
    sources = set()
    for bench in benches:
        line = [bench, "run"]
        for corner in crossings:
            run = runs[bench, corner]
            if run.failure:
                line.append(f"FAILED: {run.failure}")
            else:
                sources.add(f"{run.source} ({bench})")
                state = ("rows missed" if run.missed else "every row met") + f", {run.source}"
                line.append("; note: ".join([state] + run.notes))
        table.append(line)

        names = []
        for corner in crossings:
            names += [name for name in runs[bench, corner].figures if name not in names]
        for name in names:
            table.append([bench, name] + [runs[bench, corner].figures.get(name, "") for corner in crossings])

        for row in rows:
            if row["figure"].split(".")[0] != bench:
                continue
            line = [bench, f"row {row['name']} ({limit_text(row)})"]
            for corner in crossings:
                run = runs[bench, corner]
                if row["name"] in run.rows:
                    verdict, detail = run.rows[row["name"]]
                    line.append(row_cell(verdict or "unread", detail) if verdict != "not measured" else "FAILED, not measured")
                elif run.failure:
                    line.append("FAILED, not measured")
                else:
                    line.append("not judged by signoff sim")
            table.append(line)

    # List the rows whose benches are not run at the crossings
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            table.append([bench, f"row {row['name']} ({limit_text(row)})"] + ["not run at the crossings"] * len(crossings))

    # Write the page
    failures = [run for run in runs.values() if run.failure]
    command = f"signoff sim -j 1 --out build/crossings/BENCH.CROSSING {arguments.config} BENCH --corner CROSSING"
    text = [
        ".. Generated by tools/crossings_table.py from the make target crossings; do not edit.",
        "",
        f"The runs below were made by ``make crossings`` on {date}, one ``{command}`` at a time, "
        f"at most two at once.",
        "",
    ]
    if sources:
        text += [f"Source of the figures: {', '.join(sorted(sources))}.", ""]
    if failures:
        text += [f"{len(failures)} of {len(runs)} runs failed to simulate.", ""]
    else:
        text += [f"All {len(runs)} runs simulated.", ""]
    text += [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + table:
        text.append(f"   * - {cell(line[0])}")
        text += [f"     - {cell(entry)}" if entry else "     -" for entry in line[1:]]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"wrote {arguments.output}: {len(table)} lines, {len(failures)} failed runs")

    # Fail on any run that did not simulate
    for run in failures:
        print(f"crossings_table: {run.bench} at {run.corner} failed: {run.failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
