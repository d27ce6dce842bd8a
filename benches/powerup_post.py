#!/usr/bin/env python3
# =============================================================================
# powerup_post.py  Power-up ring of vout from powerup.dat
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.powerup import decay, settle_time  # noqa: E402
from purif.waveform import read_columns, record, report, sample, sample_instants  # noqa: E402

# powerup.dat columns
TIME, VOUT, VCM, P1, VDD_PIN = range(5)

# Settled level: the mean of the last eleven ring cycles
LEVEL_SAMPLES = 44


def measure(start, band):
    data = read_columns(record("powerup.dat"), 5)
    time = data[:, TIME]
    instants, fs = sample_instants(time, data[:, P1])
    window = instants[instants >= start]
    ring = decay(sample(time, data[:, VOUT], window), fs)
    vcm = data[-1, VCM]
    figures = {"powerup_f0_mhz": ring.f0 / 1e6, "powerup_q": ring.q,
               "powerup_ring_mv": ring.envelope * 1e3, "powerup_level_mv": (ring.level - vcm) * 1e3}
    if band:
        samples = sample(time, data[:, VOUT], instants)
        level = float(np.mean(samples[-LEVEL_SAMPLES:]))
        figures["powerup_settle_us"] = settle_time(instants, samples, level, band) * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description="Power-up ring from $SIGNOFF_DIR/powerup.dat")
    parser.add_argument("--start-us", type=float, default=0.6,
                        help="fit window start (us), once the supplies have settled")
    parser.add_argument("--settle-mv", type=float, default=0.0,
                        help="also the time from zero until vout stays within this band of its "
                             "level over the record's last eleven ring cycles (mV)")
    arguments = parser.parse_args()
    return report("powerup_post", lambda: measure(arguments.start_us * 1e-6,
                                                  arguments.settle_mv * 1e-3))


if __name__ == "__main__":
    sys.exit(main())
