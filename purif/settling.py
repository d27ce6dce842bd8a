# =============================================================================
# settling.py  Integrator end-of-phase error and x1 release error
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.waveform import WaveformError, crossings, sample

MIN_PHASES = 8
EDGE_START = 0.9   # share of the swing at which a phase counts as ended
MIN_SPREAD = 0.02  # V, least spread of the steps or levels a slope is read from


@dataclass
class Settling:
    error:  float  # (output at the phase end - settled output) / settled step
    offset: float  # V, the constant part of the residue
    count:  int


@dataclass
class Release:
    per_v1: float  # V of x1 - vcm at release, per V of v1
    per_v2: float
    offset: float  # V
    count:  int


def _slopes(columns, target, names):
    """Least-squares fit target = sum(k * column) + c; slopes and c."""
    for column, name in zip(columns, names):
        if np.ptp(column) < MIN_SPREAD:
            raise WaveformError(f"{name} spans {1e3 * np.ptp(column):.3g} mV, "
                                f"too little to read a slope from")
    design = np.column_stack(columns + [np.ones(len(target))])
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise WaveformError(f"{' and '.join(names)} do not determine the fit")
    return solution


def phase_ends(time, clock):
    """Instants at which each falling edge of the clock starts.

    The switches begin to inject charge as soon as the gate falls, so the
    phase is read at 90% of the swing, not at the usual guard before the
    mid-level crossing.
    """
    low, high = np.min(clock), np.max(clock)
    if not high - low > 0:
        raise WaveformError("clock does not switch")
    ends = crossings(time, clock, "falling", low + EDGE_START * (high - low))
    if len(ends) < 2:
        raise WaveformError(f"{len(ends)} falling clock edges, expected at least 2")
    return ends


# -----------------------------------------------------------------------------
# End-of-phase error
# -----------------------------------------------------------------------------
def measure_settling(time, output, ground, integrate, hold, beta, start):
    """Settling error of an integrator from its output and virtual ground.

    The integrator takes charge while the clock integrate is high and holds
    its output while hold is high. Once the input capacitors are released,
    the virtual ground settles during the hold phase by the residue that was
    still to come, and the output follows it one for one. At the end of the
    integrating phase that residue stood at the output amplified by 1/beta,
    where beta is the feedback factor of the integrating phase.
    """
    if not 0 < beta <= 1:
        raise WaveformError(f"feedback factor {beta} is outside (0, 1]")
    ends, holds = phase_ends(time, integrate), phase_ends(time, hold)
    ends, holds = ends[ends >= start], holds[holds >= start]

    steps, residues = [], []
    for end in ends:
        before, after = holds[holds < end], holds[holds > end]
        if not len(before) or not len(after):
            continue
        previous, following = before[-1], after[0]
        out_prev, out_end = sample(time, output, [previous, end])
        ground_end, ground_settled = sample(time, ground, [end, following])
        residue = (ground_settled - ground_end) / beta
        steps.append(out_end + residue - out_prev)
        residues.append(residue)

    if len(steps) < MIN_PHASES:
        raise WaveformError(f"{len(steps)} whole integrating phases, expected at least {MIN_PHASES}")

    # residue is what the output still lacked, so the error is its negative
    slope, offset = _slopes([np.array(steps)], np.array(residues), ["output step"])
    return Settling(float(-slope), float(offset), len(steps))


# -----------------------------------------------------------------------------
# Release of the shared top plate
# -----------------------------------------------------------------------------
def measure_release(time, plate, reference, v1, v2, release, start):
    """x1 - vcm just before each fall of the release clock, against v1 and v2."""
    instants = phase_ends(time, release)
    instants = instants[instants >= start]
    if len(instants) < MIN_PHASES:
        raise WaveformError(f"{len(instants)} releases, expected at least {MIN_PHASES}")

    error = sample(time, plate, instants) - sample(time, reference, instants)
    levels = [sample(time, v1, instants), sample(time, v2, instants)]
    per_v1, per_v2, offset = _slopes(levels, error, ["v1", "v2"])
    return Release(float(per_v1), float(per_v2), float(offset), len(instants))
