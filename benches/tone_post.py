#!/usr/bin/env python3
# =============================================================================
# tone_post.py  Signal gain and supply rejection from tone records
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.tonefit import measure_tone, settling_start  # noqa: E402
from purif.waveform import read_columns, record, report  # noqa: E402

# tone_sig.dat and tone_vdd.dat columns
TIME, VOUT, VIN, VDD_PIN, P1 = range(5)


def amplitudes(name, source, frequency, start):
    data = read_columns(record(name), 5)
    time, p1 = data[:, TIME], data[:, P1]
    output = measure_tone(time, data[:, VOUT], p1, frequency, start)
    stimulus = measure_tone(time, data[:, source], p1, frequency, start)
    return output.amplitude, stimulus.amplitude


def measure(arguments):
    frequency = arguments.frequency_mhz * 1e6
    start = settling_start(arguments.tone_on_us * 1e-6, frequency, arguments.q)

    output, vin = amplitudes("tone_sig.dat", VIN, frequency, start)
    gain_db = 20 * np.log10(output / vin)

    output, vdd = amplitudes("tone_vdd.dat", VDD_PIN, frequency, start)
    psr_db = gain_db - 20 * np.log10(output / vdd)
    return {"gain_db": gain_db, "psr_db": psr_db}


def main():
    parser = argparse.ArgumentParser(description="Tone figures from $SIGNOFF_DIR/tone_*.dat")
    parser.add_argument("--tone-on-us", type=float, default=0.5, help="tone start (us)")
    parser.add_argument("--frequency-mhz", type=float, default=10.7, help="tone frequency (MHz)")
    parser.add_argument("--q", type=float, default=20.0, help="Q that sets the settling time")
    arguments = parser.parse_args()
    return report("tone_post", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
