#!/usr/bin/env python3
# =============================================================================
# tone_post.py  Signal gain and supply rejection from tone records
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.tonefit import fit_tone_ring  # noqa: E402
from purif.waveform import (WaveformError, read_columns, record, report,  # noqa: E402
                            sample, sample_instants)

# tone_plus.dat and tone_minus.dat columns
TIME, VOUT, VIN, VDD_PIN, P1, V2 = range(6)
CLOCK_MATCH = 0.01  # of a clock period, between the sampling instants of the two runs


def window(data, start):
    """Sampling instants of one run from start to its end."""
    instants, fs = sample_instants(data[:, TIME], data[:, P1])
    return instants[instants >= start], fs


def split(plus, minus, start):
    """Half sum and half difference of the two runs at each column, sampled together."""
    instants, fs = window(plus, start)
    other, _ = window(minus, start)
    count = min(len(instants), len(other))
    if abs(len(instants) - len(other)) > 1 or \
            np.max(np.abs(instants[:count] - other[:count])) > CLOCK_MATCH / fs:
        raise WaveformError("the two tone runs do not share their clock")
    instants = instants[:count]

    def half(column, sign):
        return 0.5 * (sample(plus[:, TIME], plus[:, column], instants)
                      + sign * sample(minus[:, TIME], minus[:, column], instants))

    return instants, half


def measure(arguments):
    frequency = arguments.frequency_mhz * 1e6
    plus = read_columns(record("tone_plus.dat"), 6)
    minus = read_columns(record("tone_minus.dat"), 6)
    instants, half = split(plus, minus, arguments.start_us * 1e-6)

    # Signal in the half sum, supply response in the half difference. The
    # stimuli and v2 are fitted at the output's pole, because a small ring
    # beside a large tone leaves its pole poorly determined. The output's
    # supply response gets its own pole: it rides on the signal's settling
    # trajectory, and at the output's pole it left 3.8% of its RMS unfitted
    # from 1.1 us at tt.
    output = fit_tone_ring(instants, half(VOUT, +1), frequency)
    pole = (output.radius, output.angle)
    vin = fit_tone_ring(instants, half(VIN, +1), frequency, pole)
    v2 = fit_tone_ring(instants, half(V2, +1), frequency, pole)
    output_vdd = fit_tone_ring(instants, half(VOUT, -1), frequency)
    vdd = fit_tone_ring(instants, half(VDD_PIN, -1), frequency, pole)

    gain_db = 20 * np.log10(output.amplitude / vin.amplitude)
    psr_db = gain_db - 20 * np.log10(output_vdd.amplitude / vdd.amplitude)
    return {"gain_db": gain_db, "psr_db": psr_db,
            "vout_mv": output.amplitude * 1e3, "v2_ratio": v2.amplitude / output.amplitude}


def main():
    parser = argparse.ArgumentParser(description="Tone figures from $SIGNOFF_DIR/tone_*.dat")
    parser.add_argument("--start-us", type=float, default=1.1,
                        help="fit window start (us), once the ring no longer drags the filter's f0")
    parser.add_argument("--frequency-mhz", type=float, default=10.7, help="tone frequency (MHz)")
    arguments = parser.parse_args()
    return report("tone_post", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
