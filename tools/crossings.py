#!/usr/bin/env python3
# =============================================================================
# crossings.py  Shortest benches at the supply, temperature and passive crossings
# =============================================================================
"""Run each block's shortest bench once at every crossing case.

Every run goes through signoff sim with its own folder under build/crossings.
The figures each run printed are judged against the rows of the filter's
configuration and recorded, failed runs too, in runs/crossings.csv.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "tools/crossings.toml"
OUT     = ROOT / "build/crossings"
RECORD  = ROOT / "runs/crossings.csv"
WORKERS = 2
TIMEOUT = 3600  # s, a guard only: signoff stops a bench after its own minutes

# Longest first, so that the two workers finish together
BENCHES = ["settle", "clock_phases", "opamp_ac"]

# case: (corner of the configuration, values given with --at)
CASES = {
    "ss_cold_3v6":    ("ss_cold", {"vdd": 3.6}),
    "ff_hot_3v0":     ("ff_cold", {"vdd": 3.0, "temp": 85}),
    "ss_passive_bcs": ("ss_passive_bcs", {}),
    "ff_passive_wcs": ("ff_passive_wcs", {}),
    "tt_passive_wcs": ("tt_passive_wcs", {}),
    "tt_passive_bcs": ("tt_passive_bcs", {}),
}

LINE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
MEASURED = re.compile(r"^(\S+)((?:\s+\w+=\s*\S+)*)$")  # ngspice meas may add at=, trig=, targ=


class ConfigError(Exception):
    pass


@dataclass
class Row:
    name:   str
    bench:  str
    figure: str
    low:    float | None
    high:   float | None
    unit:   str = ""


@dataclass
class Run:
    case:    str
    bench:   str
    status:  str = "ok"
    figures: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)
    verdict: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def load_config(path, seen=()):
    """Tables of a configuration and of every file it includes, in include order."""
    path = Path(path)
    if path in seen:
        raise ConfigError(f"{path}: included twice")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from error

    includes = table.get("include", [])
    tables = []
    for name in [includes] if isinstance(includes, str) else includes:
        tables += load_config(ROOT / name, (*seen, path))
    return tables + [table]


def corners(tables):
    return {corner["name"]: corner for table in tables for corner in table.get("corner", [])}


def rows(tables):
    """Every [[spec]] row that holds at any corner.

    Rows tied to named corners (the typical corner's power, say) are left out,
    because no crossing case is one of those corners.
    """
    found = []
    for table in tables:
        for spec in table.get("spec", []):
            if "corners" in spec:
                continue
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise ConfigError(f"row {spec['name']}: figure {spec['figure']!r} names no bench")
            if "min" not in spec and "max" not in spec:
                raise ConfigError(f"row {spec['name']}: neither min nor max")
            found.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                             spec.get("unit", "")))
    return found


def view(tables, schematic):
    if schematic:
        return "schematic view of every cell"
    drawn = [f"{cell['name']} ({cell['layout']})" for table in tables
             for cell in table.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "schematic view of every cell"
    return f"extracted {', '.join(drawn)}, other cells from schematics"


# -----------------------------------------------------------------------------
# Figures and judging
# -----------------------------------------------------------------------------
def parse_figures(text, expected=()):
    """Figures printed as "name = number", and the garbled ones.

    A line that looks like a figure but whose value is no finite number is
    garbled when its value is a single word or its name is an expected figure.
    Other "name = words" lines are simulator chatter and are skipped.
    """
    figures, garbled = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        measured = MEASURED.match(value)
        try:
            number = float(measured.group(1)) if measured else math.nan
        except ValueError:
            number = math.nan
        if math.isfinite(number):
            figures.setdefault(name, []).append(number)
        elif name in expected or (value and " " not in value):
            garbled[name] = value
    return figures, garbled


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def judge(run, bench_rows):
    """Set the run's verdict per row and its status from what it printed."""
    missing = []
    for row in bench_rows:
        values = run.figures.get(row.figure)
        if not values:
            run.verdict[row.name] = "no figure"
            missing.append(row.figure)
        else:
            run.verdict[row.name] = "yes" if all(meets(v, row.low, row.high) for v in values) else "no"

    if run.status != "ok":
        return run
    if run.garbled:
        run.status = "garbled figure: " + ", ".join(sorted(run.garbled))
    elif not run.figures:
        run.status = "crash: no figures printed"
    elif missing:
        run.status = "missing figure: " + ", ".join(dict.fromkeys(missing))
    return run


def read_run(folder, bench_rows):
    """Figures of a finished signoff sim folder: the deck's log and the post script's."""
    logs = sorted((folder / "spec").glob("*/*/run.log"))
    if len(logs) != 1:
        return None, f"crash: {len(logs)} run logs in {folder.relative_to(ROOT)}"
    text = logs[0].read_text(errors="replace")
    post = logs[0].with_name("post.log")
    if post.exists():
        text += "\n" + post.read_text(errors="replace")

    error = next((line.strip() for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line)), None)
    figures, garbled = parse_figures(text, {row.figure for row in bench_rows})
    return (figures, garbled), f"crash: ngspice {error[:80]}" if error else "ok"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def simulate(case, bench, bench_rows, schematic):
    corner, at = CASES[case]
    folder = OUT / case / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    command += [item for name, value in at.items() for item in ("--at", f"{name}={value}")]
    if schematic:
        command.append("--schematic")

    run = Run(case, bench)
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
    except subprocess.TimeoutExpired as expired:
        output = (expired.stdout or b"").decode(errors="replace")
        result = None

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + output)
    print(f"{case:15} {bench:13} {time.monotonic() - started:6.0f} s", flush=True)

    if result is None or re.search(r"time[- ]?out|timed out", output, re.I):
        run.status = "time-out"
    parsed, status = read_run(folder, bench_rows)
    if parsed is not None:
        run.figures, run.garbled = parsed
    if run.status == "ok":
        run.status = status
    return judge(run, bench_rows)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def formatted(values):
    return ";".join(f"{value:.6g}" for value in values)


def commit():
    """Commit of the tree that is run, marked when its circuits or benches differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout",
                                  "signoff"], cwd=ROOT, text=True, capture_output=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted circuit or bench changes" if changed else "")


def write_record(path, runs, config_corners, all_rows, title):
    figures = list(dict.fromkeys(name for run in runs for name in [*run.figures, *run.garbled]))
    judged = list(dict.fromkeys(row.name for row in all_rows
                                if any(row.name in run.verdict for run in runs)))
    fields = ["case", "process", "vdd", "temp", "res", "cap", "bench", "status", "missed",
              *figures, *(f"meets:{name}" for name in judged)]

    lines = []
    for run in runs:
        name, at = CASES[run.case]
        corner = config_corners[name] | at
        line = {"case": run.case, "process": corner["process"], "vdd": corner["vdd"],
                "temp": corner["temp"], "res": corner.get("res", "typ"),
                "cap": corner.get("cap", "typ"), "bench": run.bench, "status": run.status,
                "missed": " ".join(row for row, verdict in run.verdict.items() if verdict == "no")}
        line |= {figure: formatted(values) for figure, values in run.figures.items()}
        line |= {figure: value for figure, value in run.garbled.items()}
        line |= {f"meets:{row}": verdict for row, verdict in run.verdict.items()}
        lines.append(line)

    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by tools/crossings.py, {title}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", action="store_true", help="simulate no extraction")
    parser.add_argument("--cases", default=",".join(CASES), help="cases, with commas between them")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    arguments = parser.parse_args()
    cases = arguments.cases.split(",")
    benches = arguments.benches.split(",")

    try:
        tables = load_config(ROOT / CONFIG)
        config_corners = corners(tables)
        all_rows = rows(tables)
        for case in cases:
            if case not in CASES or CASES[case][0] not in config_corners:
                raise ConfigError(f"case {case}: not a case of {CONFIG} ({', '.join(CASES)})")
        declared = {bench["name"] for table in tables for bench in table.get("bench", [])}
        for bench in benches:
            if bench not in declared:
                raise ConfigError(f"bench {bench}: not in {CONFIG}")
    except ConfigError as error:
        sys.exit(f"crossings.py: {error}")

    # Run all
    revision = commit()
    started = time.time()
    jobs = [(case, bench) for bench in benches for case in cases]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, case, bench,
                               [row for row in all_rows if row.bench == bench], arguments.schematic)
                   for case, bench in jobs]
        runs = [future.result() for future in futures]
    wall = time.time() - started

    # Record
    runs.sort(key=lambda run: (cases.index(run.case), benches[::-1].index(run.bench)))
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started))
    title = (f"{view(tables, arguments.schematic)}, {revision}, started {stamp}, "
             f"wall time {wall / 60:.1f} min")
    write_record(RECORD, runs, config_corners, all_rows, title)
    print(RECORD.read_text(), end="")

    failed = [run for run in runs if run.status != "ok"]
    for run in failed:
        print(f"crossings.py: {run.case} {run.bench}: {run.status}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
