#!/usr/bin/env python3
# =============================================================================
# ring_post.py  Ring frequency, Q and power from ring.dat
# =============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.ringfit import measure_ring, step_time, supply_current, supply_power  # noqa: E402
from purif.waveform import read_columns, record, report  # noqa: E402

# ring.dat columns (STEP is the source voltage of the input step)
TIME, VOUT, STEP, P1, VDD_PIN, IVDD = range(6)


def measure(mode):
    data = read_columns(record("ring.dat"), 6)
    time = data[:, TIME]

    ring = measure_ring(time, data[:, VOUT], data[:, STEP], data[:, P1])
    step = step_time(time, data[:, STEP])
    power = supply_power(time, data[:, VDD_PIN], data[:, IVDD], data[:, P1], step)
    current = supply_current(time, data[:, IVDD], data[:, P1], step)

    if mode == "fm":
        frequency = {"f0_mhz": ring.f0 / 1e6}
    else:
        frequency = {"f0_khz": ring.f0 / 1e3}
    return frequency | {"q": ring.q, "power_mw": power * 1e3, "idd_ma": current * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Ring figures from $SIGNOFF_DIR/ring.dat")
    parser.add_argument("mode", choices=("fm", "am"))
    arguments = parser.parse_args()
    return report("ring_post", lambda: measure(arguments.mode))


if __name__ == "__main__":
    sys.exit(main())
