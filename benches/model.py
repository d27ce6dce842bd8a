#!/usr/bin/env python3
# =============================================================================
# model.py  Model bench: block simulations, the model and the FM ring
# =============================================================================
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from purif import model  # noqa: E402
from purif.ringfit import measure_ring  # noqa: E402
from purif.waveform import WaveformError, read_columns  # noqa: E402

FM_CENTRE = 10.7e6

# model_step.sp timing and drive
STEP_SMALL, STEP_LARGE = 100e-9, 250e-9
FINAL_GUARD = 1e-9
SLEW_SPAN = 10e-9

# The ring for the f0 comparison needs no power window: 24 samples from a
# step at 50 ns read f0 within 0.01% of fm_ring's 30
RING_TIMING = {"tstep": "0.05u", "tstop": "0.66u"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=")


class BenchError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def compose(deck, header, netlist, params=None):
    """The deck behind the corner's header and cells, with project paths made
    absolute and the .param lines named in params given new values."""
    params = dict(params or {})
    lines = [f"* {deck.stem} for the model bench", f".include {header}", f".include {netlist}"]
    for line in deck.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        match = PARAM.match(line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)} = {params.pop(match.group(1))}"
        lines.append(line)
    if params:
        raise BenchError(f"{deck.name}: no .param line for {', '.join(params)}")
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder, header, netlist, params=None):
    """Run one deck in folder; return the figures it printed. The bench's own
    time limit in the configuration bounds the runs."""
    path = folder / f"{name}.sp"
    path.write_text(compose(ROOT / deck, header, netlist, params))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode} (see {log})")
    for line in result.stdout.splitlines():
        if re.search(r"^\s*error|simulation\(s\) aborted|doAnalyses|timestep too small",
                     line, re.I):
            raise BenchError(f"{name}: {line.strip()} (see {log})")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, block):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{block}: no figure {name}")
    return value


# -----------------------------------------------------------------------------
# Block results
# -----------------------------------------------------------------------------
def open_loop(folder, header, netlist):
    figures = simulate("open_loop", "benches/opamp_ac.sp", folder, header, netlist)
    return {
        "gain": 10 ** (need(figures, "gain_db", "open_loop") / 20),
        "ugf": need(figures, "ugf_fm_mhz", "open_loop") * 1e6,
        "ugf_am": need(figures, "ugf_am_mhz", "open_loop") * 1e6,
        "psrr_db": need(figures, "psrr_f0_db", "open_loop"),
    }


def noise(folder, header, netlist):
    figures = simulate("noise", "benches/model_noise.sp", folder, header, netlist)
    data = read_columns(folder / "noise.dat", 2)
    frequency, density = data[:, 0], data[:, 1]
    if not (frequency[0] <= FM_CENTRE <= frequency[-1]):
        raise BenchError("noise: the sweep does not reach 10.7 MHz")
    at_f0 = float(np.exp(np.interp(np.log(FM_CENTRE), np.log(frequency), np.log(density))))
    return {"noise": at_f0 ** 2, "vdda_filter_db": need(figures, "vdda_filter_db", "noise")}


def step_residue(time, values, start, window, stop):
    """Share of a step still missing window after its start, and how far it moved."""
    begin = float(np.interp(start, time, values))
    final = float(np.interp(stop - FINAL_GUARD, time, values))
    end = float(np.interp(start + window, time, values))
    if abs(final - begin) < 1e-3:
        raise BenchError("step: the output did not move")
    return (end - final) / (begin - final), final - begin


def steps(folder, header, netlist, window):
    simulate("step", "benches/model_step.sp", folder, header, netlist)
    data = read_columns(folder / "step.dat", 4)
    time, v1, v2 = data[:, 0], data[:, 1], data[:, 2]
    if time[-1] < STEP_LARGE + 100e-9:
        raise BenchError("step: the record ends early")

    residue1, _ = step_residue(time, v1, STEP_SMALL, window, STEP_LARGE)
    residue2, _ = step_residue(time, v2, STEP_SMALL, window, STEP_LARGE)

    # Slew rate as the steepest part of A1's large step
    span = (time >= STEP_LARGE) & (time <= STEP_LARGE + SLEW_SPAN)
    slope = np.abs(np.diff(v1[span]) / np.diff(time[span]))
    if len(slope) < 10:
        raise BenchError("step: too few points in the slewing span")
    return {"residue1": residue1, "residue2": residue2, "slew": float(np.max(slope))}


def ring(folder, header, netlist):
    simulate("fm_ring", "benches/fm_ring.sp", folder, header, netlist, RING_TIMING)
    data = read_columns(folder / "ring.dat", 6)
    fit = measure_ring(data[:, 0], data[:, 1], data[:, 2], data[:, 3])
    return {"f0": fit.f0, "q": fit.q}


# -----------------------------------------------------------------------------
# The model at this corner
# -----------------------------------------------------------------------------
def area_scale(header):
    """cap_cmim area capacitance of the corner's cap library against the typical one."""
    text = Path(header).read_text()
    match = re.search(r"cornerCAP\.lib\s+cap_(\w+)", text)
    if not match:
        raise BenchError("header: no cap corner")
    library = Path(re.search(r"(\S+/cornerCAP\.lib)", text).group(1)).read_text()
    section = re.search(rf"\.lib\s+cap_{match.group(1)}\b(.*?)\.endl", library, re.S | re.I)
    value = section and re.search(r"cap_carea\s*=\s*([^\s]+)", section.group(1))
    if not value:
        raise BenchError(f"cornerCAP.lib: no cap_carea for cap_{match.group(1)}")
    return eval(value.group(1), {"__builtins__": {}}) / model.CMIM_AREA_F_UM2


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment missing: {error}", file=sys.stderr)
        return 1

    try:
        scale = area_scale(header)
        caps = model.load_capacitors(ROOT / "cells/purif_caps.spice", ROOT / "cells/purif.spice",
                                     scale)
        vcm = model.load_vcm(ROOT / "cells/purif.spice", scale)
        blocks = open_loop(folder, header, netlist)
        blocks |= noise(folder, header, netlist)
        blocks |= steps(folder, header, netlist, 0.5 / model.FM_CLOCK - model.PHASE_LOSS)
        section = model.section_from_blocks(blocks, caps, temp_c, vcm=vcm)
        found = model.figures(section)
        transistors = ring(folder, header, netlist)
    except (BenchError, WaveformError, model.ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * (found.f0 / transistors["f0"] - 1)
    (folder / "model.json").write_text(json.dumps(
        {"blocks": blocks, "temp_c": temp_c, "area_scale": scale, "vcm_f": vcm.capacitance,
         "model": vars(found), "ring": transistors}, indent=2))

    printed = {
        "f0_error_pct": abs(error_pct),
        "f0_error_signed_pct": error_pct,
        "dr_db": found.dr_db,
        "f0_mhz": found.f0 / 1e6,
        "q": found.q,
        "gain_db": found.gain_db,
        "psr_db": found.psr_db,
        "noise_uv": found.noise_v * 1e6,
        "ring_f0_mhz": transistors["f0"] / 1e6,
        "ring_q": transistors["q"],
        "opamp_gain_db": 20 * math.log10(blocks["gain"]),
        "opamp_ugf_mhz": blocks["ugf"] / 1e6,
        "opamp_slew_v_us": blocks["slew"] / 1e6,
        "opamp_noise_nv": math.sqrt(blocks["noise"]) * 1e9,
        "residue1_pct": 100 * blocks["residue1"],
        "residue2_pct": 100 * blocks["residue2"],
    }
    broken = [name for name, value in printed.items() if not math.isfinite(value)]
    if broken:
        print(f"model: not finite: {', '.join(broken)}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
