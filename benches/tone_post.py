#!/usr/bin/env python3
# =============================================================================
# tone_post.py  Signal gain and supply rejection from tone records
# =============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.tonefit import check_move, fit_tone_ring, later_offset, wrapped_degrees  # noqa: E402
from purif.waveform import (WaveformError, read_columns, record,  # noqa: E402
                            sample, sample_instants)

# tone_plus.dat and tone_minus.dat columns
TIME, VOUT, VIN, VDD_PIN, P1, V2 = range(6)
CLOCK_MATCH = 0.01  # of a clock period, between the sampling instants of the two runs

# Printed figures in order, with the unit in which the later window may move them
UNITS = {"gain_db":   "dB",
         "psr_db":    "dB",
         "vout_mv":   "ratio",
         "v2_ratio":  "ratio",
         "phase_deg": "deg"}
ORDER = list(UNITS)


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


# -----------------------------------------------------------------------------
# Fits of one window
# -----------------------------------------------------------------------------
class Records:
    """Signal and supply records of the two runs from the window start on."""

    def __init__(self, instants, half, frequency):
        self.instants = instants
        self.frequency = frequency
        self.output = half(VOUT, +1)
        self.vin = half(VIN, +1)
        self.v2 = half(V2, +1)
        self.output_vdd = half(VOUT, -1)
        self.vdd = half(VDD_PIN, -1)

    def fit(self, name, offset=0, pole=None):
        return fit_tone_ring(self.instants[offset:], getattr(self, name)[offset:],
                             self.frequency, pole)

    def signal(self, offset=0):
        """Output, vin and v2 fits from offset on.

        The stimuli are fitted at the output's pole, because a small ring beside
        a large tone leaves its pole poorly determined.
        """
        output = self.fit("output", offset)
        pole = (output.radius, output.angle)
        return output, self.fit("vin", offset, pole), self.fit("v2", offset, pole)

    def supply(self, output, offset=0):
        """Supply response and vdd fits from offset on.

        The response gets its own pole, because it rides on the signal's settling
        trajectory and at the output's pole it left 3.8% of its RMS unfitted from
        1.1 us at tt.
        """
        response = self.fit("output_vdd", offset)
        return response, self.fit("vdd", offset, (output.radius, output.angle))


def signal_figures(output, vin, v2):
    return {"gain_db": 20 * np.log10(output.amplitude / vin.amplitude),
            "vout_mv": output.amplitude * 1e3,
            "v2_ratio": v2.amplitude / output.amplitude,
            "phase_deg": wrapped_degrees(np.degrees(vin.phase - output.phase))}


def psr_db(signal, supply):
    output, vin, _ = signal
    response, vdd = supply
    return 20 * np.log10(output.amplitude / vin.amplitude) \
        - 20 * np.log10(response.amplitude / vdd.amplitude)


# -----------------------------------------------------------------------------
# Figures and the later-window check
# -----------------------------------------------------------------------------
def measure(records):
    """({figure: value} accepted, {figure: reason} refused)."""
    try:
        signal = records.signal()
    except WaveformError as error:
        return {}, {name: f"signal fit: {error}" for name in ORDER}
    first, refused = signal_figures(*signal), {}
    try:
        first["psr_db"] = psr_db(signal, records.supply(signal[0]))
    except WaveformError as error:
        refused["psr_db"] = f"supply fit: {error}"

    # Every figure is read again from two time constants of the output's ring
    # later. The supply response takes the same start, because its own pole at
    # ss_hot is a slow mode (Q 31 to 70), and two of its time constants left the
    # second supply fit of 6 us records with a pole that does not decay.
    offset = later_offset(signal[0])
    period = float(np.median(np.diff(records.instants)))
    where = f"the window from {(records.instants[0] + offset * period) * 1e6:.3g} us"
    later, failed = {}, {}
    try:
        later_signal = records.signal(offset)
        later = signal_figures(*later_signal)
        if "psr_db" in first:
            later["psr_db"] = psr_db(later_signal, records.supply(later_signal[0], offset))
    except WaveformError as error:
        failed = {name: f"{where} cannot check it: {error}" for name in first if name not in later}

    accepted = {}
    for name, value in first.items():
        if name in failed:
            refused[name] = failed[name]
            continue
        try:
            check_move(name, value, later[name], UNITS[name])
            accepted[name] = value
        except WaveformError as error:
            refused[name] = f"{error} in {where}"
    return accepted, refused


def main():
    parser = argparse.ArgumentParser(description="Tone figures from $SIGNOFF_DIR/tone_*.dat")
    parser.add_argument("--start-us", type=float, default=1.1,
                        help="fit window start (us), once the ring no longer drags the filter's f0")
    parser.add_argument("--frequency-mhz", type=float, default=10.7, help="tone frequency (MHz)")
    arguments = parser.parse_args()

    try:
        with np.errstate(all="ignore"):
            plus = read_columns(record("tone_plus.dat"), 6)
            minus = read_columns(record("tone_minus.dat"), 6)
            instants, half = split(plus, minus, arguments.start_us * 1e-6)
            accepted, refused = measure(Records(instants, half, arguments.frequency_mhz * 1e6))
    except (OSError, ValueError, ArithmeticError) as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1

    for name in ORDER:
        if name in accepted and not math.isfinite(accepted[name]):
            refused[name] = "not finite"
        if name in refused:
            print(f"tone_post: {name} refused: {refused[name]}", file=sys.stderr)
        elif name in accepted:
            print(f"{name} = {accepted[name]:.6g}")
    return 0 if any(name not in refused for name in accepted) else 1


if __name__ == "__main__":
    sys.exit(main())
