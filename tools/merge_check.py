#!/usr/bin/env python3
# =============================================================================
# merge_check.py  Merged against per-finger extraction of the op-amp
# =============================================================================
"""Compare the merged op-amp extraction with Magic's per-finger one.

The open loop runs at every corner on both netlists, mismatch runs at tt on
the merged netlist and on both per-finger orders, and with --ring the FM ring
at tt on the schematic and on both extractions. Every run goes through
signoff sim with a configuration written to build/merge_check, which differs
from the signed-off one only in the op-amp's netlist.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_records import RecordError, run_figures  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
OUT     = ROOT / "build/merge_check"
RECORDS = ROOT / "runs"
WORKERS = 4
TIMEOUT = 3600  # s, a guard only: signoff stops a bench after its own minutes

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SAMPLES = 10

# The op-amp's netlist in each run, as the configuration's extracted key
NETLISTS = {
    "merged":         None,
    "fingers":        'extracted = ""',
    "fingers_paired": 'extracted = "build/merged/purif_opamp_fingers.spice"',
}
EXTRACTED = re.compile(r'^extracted\s*=\s*"build/merged/(\{cell\}|purif_opamp)\.spice"\s*$', re.M)

# Merged and per-finger open loops must agree this well
UGF_TOLERANCE = 0.01  # of the per-finger figure
PM_TOLERANCE  = 0.5   # deg


class CheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configurations
# -----------------------------------------------------------------------------
def configuration(base, netlist):
    """The signed-off configuration, or a copy in build/ with another op-amp netlist."""
    if NETLISTS[netlist] is None:
        return base
    text = (ROOT / base).read_text()
    if len(EXTRACTED.findall(text)) != 1:
        raise CheckError(f"{base}: expected one extracted key of the merged netlist")
    path = OUT / f"{Path(base).stem}_{netlist}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# written by tools/merge_check.py from {base}\n"
                    + EXTRACTED.sub(NETLISTS[netlist], text))
    return str(path.relative_to(ROOT))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def simulate(config, bench, corner, folder, samples=0, schematic=False, at=None):
    """One signoff sim; returns the figures of each run folder and the CPU seconds."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    command += [item for name, value in (at or {}).items() for item in ("--at", f"{name}={value}")]
    if schematic:
        command.append("--schematic")
    # bash's times gives the CPU time of the run and of every process it waited for
    script = " ".join(command) + '; status=$?; times; exit $status'
    started = time.monotonic()
    try:
        result = subprocess.run(["bash", "-c", script], cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{config} {bench} {corner}: time-out") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    print(f"{Path(config).stem:26} {bench:9} {corner:8} {time.monotonic() - started:6.0f} s", flush=True)
    # signoff sim also exits 1 when a row is missed, which a record keeps;
    # a run that printed no figures, or an ngspice error, fails below
    if result.returncode not in (0, 1) or "ngspice: Error" in result.stdout:
        raise CheckError(f"{config} {bench} {corner}: signoff sim exited {result.returncode}")
    cpu = children_cpu(result.stdout)

    runs = {}
    for run in sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir()):
        try:
            runs[run.name] = {name: float(text) for name, text in run_figures(run).items()}
        except RecordError as error:
            raise CheckError(f"{config} {bench} {corner}: {error}") from None
    empty = [name for name, found in runs.items() if not found]
    if empty:
        raise CheckError(f"{config} {bench} {corner}: no figure printed in {', '.join(empty)}")
    expected = 1 + samples
    if len(runs) != expected:
        raise CheckError(f"{config} {bench} {corner}: {len(runs)} run folders, expected {expected}")
    return runs, cpu


def children_cpu(output):
    """User plus system seconds of the children, the last line that times prints."""
    lines = [line for line in output.strip().splitlines() if re.fullmatch(r"\d+m[\d.]+s \d+m[\d.]+s", line)]
    if not lines:
        raise CheckError("no CPU time in the output of times")
    total = 0.0
    for minutes, seconds in re.findall(r"(\d+)m([\d.]+)s", lines[-1]):
        total += 60 * int(minutes) + float(seconds)
    return total


def need(figures, name, where):
    if name not in figures:
        raise CheckError(f"{where}: no figure {name}")
    return figures[name]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def open_loop(pool):
    configs = {netlist: configuration("signoff/opamp.toml", netlist) for netlist in ("merged", "fingers")}
    jobs = {(netlist, corner): pool.submit(simulate, configs[netlist], "opamp_ac", corner,
                                           OUT / f"open_{netlist}_{corner}")
            for corner in CORNERS for netlist in configs}
    rows = []
    for corner in CORNERS:
        figures, cpu = {}, {}
        for netlist in configs:
            runs, cpu[netlist] = jobs[(netlist, corner)].result()
            figures[netlist] = runs[corner]
        for name in ("ugf_fm_mhz", "pm_fm_deg", "pm_am_deg"):
            fingers = need(figures["fingers"], name, f"fingers {corner}")
            merged = need(figures["merged"], name, f"merged {corner}")
            if name.startswith("ugf"):
                difference, unit, within = (merged / fingers - 1) * 100, "%", UGF_TOLERANCE * 100
            else:
                difference, unit, within = merged - fingers, "deg", PM_TOLERANCE
            rows.append({"corner": corner, "figure": name, "per_finger": f"{fingers:.5g}",
                         "merged": f"{merged:.5g}", "difference": f"{difference:+.3f}", "unit": unit,
                         "within": within, "meets": "yes" if abs(difference) <= within else "no",
                         "cpu_per_finger_s": f"{cpu['fingers']:.1f}", "cpu_merged_s": f"{cpu['merged']:.1f}"})
    return rows


def mismatch(pool):
    configs = {netlist: configuration("signoff/opamp.toml", netlist) for netlist in NETLISTS}
    jobs = {netlist: pool.submit(simulate, config, "opamp_ac", "tt", OUT / f"mismatch_{netlist}", SAMPLES)
            for netlist, config in configs.items()}
    values, rows = {}, []
    for netlist, job in jobs.items():
        runs, _ = job.result()
        for sample in range(1, SAMPLES + 1):
            figures = runs.get(f"tt_sample_{sample}")
            if figures is None:
                raise CheckError(f"{netlist}: no run of sample {sample}")
            for name in ("offset_fm_mv", "iq_fm_ma"):
                values.setdefault((netlist, name), []).append(need(figures, name, f"{netlist} sample {sample}"))
            rows.append({"netlist": netlist, "sample": sample,
                         "offset_fm_mv": f"{values[(netlist, 'offset_fm_mv')][-1]:.5g}",
                         "iq_fm_ma": f"{values[(netlist, 'iq_fm_ma')][-1]:.5g}"})

    spreads = []
    for name in ("offset_fm_mv", "iq_fm_ma"):
        row = {"figure": name}
        for netlist in NETLISTS:
            series = values[(netlist, name)]
            mean = sum(series) / len(series)
            row[f"{netlist}_sigma"] = math.sqrt(sum((x - mean) ** 2 for x in series) / (len(series) - 1))
            row[f"{netlist}_range"] = max(series) - min(series)
        # The paired netlist draws the same values for the kept devices, so
        # the difference is what merging the rest adds
        row["merged_at_least_paired"] = "yes" if (
            row["merged_sigma"] >= row["fingers_paired_sigma"]
            and row["merged_range"] >= row["fingers_paired_range"]) else "no"
        spreads.append({key: f"{value:.4g}" if isinstance(value, float) else value
                        for key, value in row.items()})
    return rows, spreads


def ring(pool):
    configs = {"schematic": "signoff/purif.toml",
               "merged": configuration("signoff/purif.toml", "merged"),
               "fingers": configuration("signoff/purif.toml", "fingers")}
    jobs = {netlist: pool.submit(simulate, config, "fm_ring", "tt", OUT / f"ring_{netlist}",
                                 schematic=netlist == "schematic")
            for netlist, config in configs.items()}
    rows = []
    for netlist, job in jobs.items():
        runs, cpu = job.result()
        figures = runs["tt"]
        rows.append({"netlist": netlist, "cpu_s": f"{cpu:.0f}",
                     **{name: f"{need(figures, name, netlist):.6g}" for name in ("f0_mhz", "q", "power_mw")}})
    return rows


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout", "signoff",
                                  "Makefile"], cwd=ROOT, text=True, capture_output=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted circuit, bench or layout changes" if changed else "")


def write(name, rows, title):
    path = RECORDS / name
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by tools/merge_check.py, {title}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(path.read_text(), end="")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ring", action="store_true", help="also time the FM ring at tt on three netlists")
    arguments = parser.parse_args()

    for netlist in ("build/merged/purif_opamp.spice", "build/merged/purif_opamp_fingers.spice"):
        if not (ROOT / netlist).exists():
            sys.exit(f"merge_check.py: {netlist} is missing (make extraction)")

    revision = commit()
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    misses = []
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            ring_job = pool.submit(ring, pool) if arguments.ring else None
            loops = open_loop(pool)
            samples, spreads = mismatch(pool)
            rings = ring_job.result() if ring_job else None
    except CheckError as error:
        sys.exit(f"merge_check.py: {error}")

    title = f"{revision}, started {stamp}"
    write("merge_open_loop.csv", loops, title)
    misses += [f"{row['corner']} {row['figure']} {row['difference']} {row['unit']}"
               for row in loops if row["meets"] != "yes"]

    write("merge_mismatch.csv", samples, title + f", {SAMPLES} samples at tt")
    write("merge_spread.csv", spreads, title + f", {SAMPLES} samples at tt")
    misses += [f"merged {row['figure']} spread below the paired per-finger netlist's"
               for row in spreads if row["merged_at_least_paired"] != "yes"]

    if rings:
        write("merge_ring.csv", rings, title + ", fm_ring at tt")

    for miss in misses:
        print(f"merge_check.py: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
