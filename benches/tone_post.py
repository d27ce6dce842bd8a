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

# tone_sig.dat and tone_vdd.dat columns (tone_sig.dat adds A2's output)
TIME, VOUT, VIN, VDD_PIN, P1, V2 = range(6)


def amplitudes(name, columns, frequency, start):
    data = read_columns(record(name), max(columns + [P1]) + 1)
    time, p1 = data[:, TIME], data[:, P1]
    return [measure_tone(time, data[:, column], p1, frequency, start).amplitude
            for column in columns]


def measure(arguments):
    frequency = arguments.frequency_mhz * 1e6
    start = settling_start(arguments.tone_on_us * 1e-6, frequency, arguments.q,
                           arguments.constants)

    output, vin, v2 = amplitudes("tone_sig.dat", [VOUT, VIN, V2], frequency, start)
    gain_db = 20 * np.log10(output / vin)

    output_vdd, vdd = amplitudes("tone_vdd.dat", [VOUT, VDD_PIN], frequency, start)
    psr_db = gain_db - 20 * np.log10(output_vdd / vdd)
    return {"gain_db": gain_db, "psr_db": psr_db,
            "vout_mv": output * 1e3, "v2_ratio": v2 / output}


def main():
    parser = argparse.ArgumentParser(description="Tone figures from $SIGNOFF_DIR/tone_*.dat")
    parser.add_argument("--tone-on-us", type=float, default=0.5, help="tone start (us)")
    parser.add_argument("--frequency-mhz", type=float, default=10.7, help="tone frequency (MHz)")
    parser.add_argument("--q", type=float, default=20.0, help="Q that sets the settling time")
    parser.add_argument("--constants", type=float, default=7.0,
                        help="decay time constants between tone start and fit window")
    arguments = parser.parse_args()
    return report("tone_post", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
