#!/usr/bin/env python3
# =============================================================================
# settle_post.py  Integrator settling and x1 release from settle.dat
# =============================================================================
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from purif.ringfit import step_time  # noqa: E402
from purif.settling import measure_release, measure_settling  # noqa: E402
from purif.waveform import read_columns, record, report  # noqa: E402

# settle.dat columns
TIME, V1, VG1, V2, VG2, X1, VCM, P1E, P2E, STEP = range(10)

# Virtual-ground wiring, switch junctions and op-amp input, estimated
PARASITIC_X1 = 0.25e-12
PARASITIC_X2 = 0.15e-12


def capacitors():
    """Capacitor values of the biquad from the array generator."""
    spec = importlib.util.spec_from_file_location("purif_caps", ROOT / "cells/purif_caps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    unit = module.UNIT_FF * 1e-15
    return {name: units * unit for name, (units, _) in module.ARRAYS.items()}


def measure():
    data = read_columns(record("settle.dat"), 10)
    time = data[:, TIME]
    start = step_time(time, data[:, STEP])
    caps = capacitors()

    # A1 integrates in phase 2 with Cq across it too, A2 in phase 1
    beta1 = (caps["c1"] + caps["cq"]) / (caps["c1"] + caps["cq"] + caps["cin"] + caps["cf"]
                                         + PARASITIC_X1)
    beta2 = caps["c2"] / (caps["c2"] + caps["cb"] + PARASITIC_X2)

    a1 = measure_settling(time, data[:, V1], data[:, VG1], data[:, P2E], data[:, P1E], beta1, start)
    a2 = measure_settling(time, data[:, V2], data[:, VG2], data[:, P1E], data[:, P2E], beta2, start)
    release = measure_release(time, data[:, X1], data[:, VCM], data[:, V1], data[:, V2],
                              data[:, P1E], start)
    return {
        "a1_error_pct":   100 * a1.error,
        "a2_error_pct":   100 * a2.error,
        "x1_per_v1_mv":   1e3 * release.per_v1,
        "x1_per_v2_mv":   1e3 * release.per_v2,
        "x1_offset_mv":   1e3 * release.offset,
    }


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(f"usage: {sys.argv[0]}")
    sys.exit(report("settle_post", measure))
