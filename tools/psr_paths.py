#!/usr/bin/env python3
# =============================================================================
# psr_paths.py  Supply-rejection share of the analog and switch supplies
# =============================================================================
"""Run the fm_tone ripple case with the switch drivers on their own supply.

The filter top is copied with its vddsw filter fed from a new pin, so that the
10.7 MHz ripple can be put on the analog supply, on the switch supply or on
both. A quiet run without any stimulus is subtracted from every case, which
removes the start-up ring that dwarfs the supply response. Each case's output
tone is recorded against the shared case, failed runs too, in
runs/psr_paths_CORNER.csv.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from purif.tonefit import fit_tone_ring  # noqa: E402
from purif.waveform import WaveformError, read_columns, sample, sample_instants  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI   = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FTONE     = 10.7e6
TONE_ON   = 0.2e-6
FIT_START = 0.5e-6
STOP      = "2.3u"
RIPPLE    = 10e-3
SIGNAL    = 25e-3
TIMEOUT   = 3600
WORKERS   = 2

# -----------------------------------------------------------------------------
# Corners of the sign-off configuration
# -----------------------------------------------------------------------------
CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=3.3, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=3.0, temp=-20),
    "ss_hot":  dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=3.0, temp=85),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=3.6, temp=-20),
}

# case: (signal on vin, ripple on the IP's vdd pin, ripple on the switch supply)
CASES = {
    "quiet":    (0.0, 0.0, 0.0),
    "signal":   (SIGNAL, 0.0, 0.0),
    "shared":   (0.0, RIPPLE, RIPPLE),
    "analog":   (0.0, RIPPLE, 0.0),
    "switches": (0.0, 0.0, RIPPLE),
}


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f"* psr_paths at {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/models/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/models/cornerRES.lib {c['res']}",
        f".lib {MODELS}/models/cornerCAP.lib {c['cap']}",
        f".lib {MODELS}/models/cornerHBT.lib {c['hbt']}",
        f".lib {MODELS}/models/cornerDIO.lib {c['dio']}",
        f".include {MODELS}/models/sg13g2_bondpad.lib",
        ".option seed=1 reltol=1e-4 method=gear",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def split_top():
    """The filter top with the vddsw filter fed from its own pin, vddswin."""
    text = (ROOT / "cells/purif.spice").read_text()
    text, ports = re.subn(r"^\.subckt purif vdd vss vin vcm clk iref range vout\s*$",
                          ".subckt purif_split vdd vss vin vcm clk iref range vout vddswin",
                          text, flags=re.M)
    text, feeds = re.subn(r"^(XRS1\s+)vdd(\s+vddsw\s)", r"\1vddswin\2", text, flags=re.M)
    if ports != 1 or feeds != 1:
        raise RuntimeError("cells/purif.spice: the subckt line or the vddsw feed XRS1 has moved")
    return text


def deck(corner, case):
    signal, ripple_vdd, ripple_sw = CASES[case]
    return f"""{header(corner)}
.include {ROOT}/cells/purif_opamp.spice
.include {ROOT}/cells/purif_tgate.spice
.include {ROOT}/cells/purif_clockgen.spice
.include {ROOT}/cells/purif_bias.spice
.include {ROOT}/cells/purif_caps.spice
.include purif_split.spice
.include {ROOT}/benches/surroundings.spice

.param fclk = 42.8meg
.param tclk = {{1/fclk}}

Vsupply vbat  0      PWL(0 0 200n {{vdd}})
Vrip_a  vripa vbat   SIN(0 {ripple_vdd} {FTONE} {TONE_ON})
Rsup_a  vripa vrla   1
Lsup_a  vrla  vddn   2n
Xlogic  vddn  0      clks logic_aggressor
Vsense  vddn  vddpin 0

Vrip_s  vrips vbat   SIN(0 {ripple_sw} {FTONE} {TONE_ON})
Rsup_s  vrips vrls   1
Lsup_s  vrls  vddswp 2n

Vclk    clks  0      PULSE(0 {{vdd}} 0 0.3n 0.3n {{tclk/2-0.3n}} {{tclk}})
Rclk    clks  clkp   50
Iref    0     irefp  20u
Rref    irefp 0      1g
Cref    irefp 0      0.5p
Vrange  rngs  0      PWL(0 0 200n {{vdd}})
Rrange  rngs  rngp   1k
Vcm     vcms  0      PWL(0 0 200n {{vdd/2}})
Rcm     vcms  vcmp   100
Vtone   vins  vcms   SIN(0 {signal} {FTONE} {TONE_ON})
Rin     vins  vinp   330

Xdut    vddpin 0 vinp vcmp clkp irefp rngp vout vddswp  purif_split
Xnext   vout clkp vcmp vddn 0                           next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vinp) v(vripa) v(vrips) v(vbat) v(xdut.p1)
tran 0.1n {STOP} 0 0.5n
let ripple_a = v(vripa) - v(vbat)
let ripple_s = v(vrips) - v(vbat)
wrdata tone.dat v(vout) v(vinp) ripple_a ripple_s v(xdut.p1)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run(corner, case, folder):
    """Simulate one case; return its record or None and the reason."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "purif_split.spice").write_text(split_top())
    (folder / "run.sp").write_text(deck(corner, case))
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n" + "".join(f"osdi {MODELS}/osdi/{name}\n" for name in OSDI))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"ngspice timed out after {TIMEOUT} s"
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        return None, f"ngspice failed (exit {result.returncode}), see {folder / 'run.log'}"
    try:
        return read_columns(folder / "tone.dat", 6), "ok"
    except WaveformError as error:
        return None, str(error)


def tones(data, quiet, case):
    """Output and stimulus tones of one case, with the quiet run's output taken off."""
    time, p1 = data[:, 0], data[:, 5]
    instants, _ = sample_instants(time, p1)
    instants = instants[instants >= FIT_START]
    output = sample(time, data[:, 1], instants) - sample(quiet[:, 0], quiet[:, 1], instants)
    source = {"signal": 2, "shared": 3, "analog": 3, "switches": 4}[case]
    try:
        fit = fit_tone_ring(instants, output, FTONE)
        stimulus = fit_tone_ring(instants, sample(time, data[:, source], instants), FTONE,
                                 (fit.radius, fit.angle))
    except WaveformError as error:
        return None, str(error)
    return (fit.amplitude, stimulus.amplitude, fit.phase), "ok"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    corner = arguments.corner

    base = ROOT / "build/psr_paths" / corner
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run, corner, case, base / case) for case in CASES}
        records = {case: future.result() for case, future in futures.items()}

    quiet, quiet_status = records.pop("quiet")
    results = {}
    for case, (data, status) in records.items():
        if data is None:
            results[case] = (None, status)
        elif quiet is None:
            results[case] = (None, f"quiet run: {quiet_status}")
        else:
            results[case] = tones(data, quiet, case)

    rows = []
    signal = results["signal"][0]
    shared = results["shared"][0]
    for case, (figures, status) in results.items():
        row = {"corner": corner, "case": case, "status": status,
               "output_mv": "", "stimulus_mv": "", "phase_deg": "", "psr_db": "", "share_of_shared": ""}
        if figures is not None:
            output, stimulus, phase = figures
            row |= {"output_mv": f"{output * 1e3:.4g}", "stimulus_mv": f"{stimulus * 1e3:.4g}",
                    "phase_deg": f"{np.degrees(phase):.1f}"}
            if case != "signal" and signal is not None:
                gain = signal[0] / signal[1]
                row["psr_db"] = f"{20 * np.log10(gain / (output / stimulus)):.2f}"
            if case != "signal" and shared is not None:
                row["share_of_shared"] = f"{output / shared[0]:.3f}"
        rows.append(row)

    record = ROOT / "runs" / f"psr_paths_{corner}.csv"
    record.parent.mkdir(exist_ok=True)
    with record.open("w", newline="") as handle:
        handle.write(f"# generated by tools/psr_paths.py --corner {corner}, schematic view\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(record.read_text(), end="")
    return 0 if all(status == "ok" for _, status in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
