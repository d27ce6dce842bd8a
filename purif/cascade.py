# =============================================================================
# cascade.py  Two biquad sections in cascade, from the model
# =============================================================================
import math
from dataclasses import dataclass, replace

import numpy as np

from purif import model


@dataclass(frozen=True)
class Budget:
    gain_db:        float  # vin to the second output at f0
    first_gain_db:  float
    second_gain_db: float
    input_peak_v:   float  # input that puts the first output at its rated peak
    output_peak_v:  float  # second output at that input
    noise_v:        float  # RMS at the second output
    first_noise_v:  float  # first section's own output noise
    dr_db:          float
    psr_db:         float
    bandwidth_hz:   float  # -3 dB of the pair
    single_bandwidth_hz: float


def second_section(first, units):
    """The same section with its input capacitor cut to a number of units."""
    caps = first.caps
    unit = caps.cin / round(caps.cin / (caps.c1 / 25))
    return replace(first, caps=replace(caps, cin=units * unit))


def state_space(first, second):
    """The second section samples the first's held v1 in the same phase 1.

    Inputs: vin, then the first section's two noise charges, then the second's.
    """
    one, two = model.state_space(first), model.state_space(second)
    zeros = np.zeros((2, 2))
    a = np.block([[one.a, zeros], [np.outer(two.b[:, 0], one.c), two.a]])
    b = np.block([[one.b, np.zeros((2, 2))], [np.zeros((2, 3)), two.b[:, 1:3]]])
    c = np.concatenate([np.zeros(2), two.c])
    return model.StateSpace(a, b, c, one.fs)


def bandwidth(space, f0, span=0.2):
    """-3 dB width around f0 from a dense sweep."""
    frequencies = np.linspace(f0 * (1 - span), f0 * (1 + span), 8001)
    gain = np.abs(model.response(space, frequencies))
    inside = frequencies[gain >= gain.max() / math.sqrt(2)]
    return float(inside[-1] - inside[0])


def budget(first, units=1):
    second = second_section(first, units)
    space = state_space(first, second)
    single = model.state_space(first)
    f0 = model.pole(single).f0

    first_gain = abs(model.response(single, f0)[0])
    second_gain = abs(model.response(model.state_space(second), f0)[0])
    gain = abs(model.response(space, f0)[0])

    variances = model.noise_charges(first) + model.noise_charges(second)
    noise = model.noise_rms(space, variances)
    input_peak = model.RATED_PEAK_V / first_gain
    output_peak = input_peak * gain

    # Supply ripple at f0 into all four summing nodes, in phase
    supply = first.opamp.supply
    weights = (first.caps.total1, first.caps.total2, second.caps.total1, second.caps.total2)
    ripple = sum(abs(model.response(space, f0, column + 1)[0]) * weight * supply
                 for column, weight in enumerate(weights))
    psr = 20 * math.log10(gain / ripple) if ripple > 0 else math.inf

    return Budget(
        gain_db=20 * math.log10(gain),
        first_gain_db=20 * math.log10(first_gain),
        second_gain_db=20 * math.log10(second_gain),
        input_peak_v=input_peak,
        output_peak_v=output_peak,
        noise_v=noise,
        first_noise_v=model.output_noise_v(first, single),
        dr_db=20 * math.log10(output_peak / math.sqrt(2) / noise),
        psr_db=psr,
        bandwidth_hz=bandwidth(space, f0),
        single_bandwidth_hz=bandwidth(single, f0),
    )
