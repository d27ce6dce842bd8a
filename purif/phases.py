# =============================================================================
# phases.py  Non-overlap and early-phase lead of the clock phases
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.waveform import WaveformError, clock_edges, crossings

# phases.dat column order after time
NAMES = ("p1", "p1e", "p2", "p2e", "p1b", "p1eb", "p2b", "p2eb")


@dataclass
class PhaseTiming:
    nonoverlap_12:  np.ndarray  # s, phase 2 on minus phase 1 off
    nonoverlap_21:  np.ndarray  # s, phase 1 on minus phase 2 off
    lead_1:         np.ndarray  # s, p1 fall minus p1e fall
    lead_2:         np.ndarray
    lead_1b:        np.ndarray  # s, p1b rise minus p1eb rise
    lead_2b:        np.ndarray

    @property
    def nonoverlap(self):
        return np.concatenate((self.nonoverlap_12, self.nonoverlap_21))

    @property
    def lead(self):
        return np.concatenate((self.lead_1, self.lead_2, self.lead_1b, self.lead_2b))


def _nearest(edges, references, window):
    """The edge nearest each reference, which must lie within window of it."""
    if len(edges) == 0:
        raise WaveformError("a clock phase never switches")
    distance = np.abs(edges[np.newaxis, :] - references[:, np.newaxis])
    nearest = edges[np.argmin(distance, axis=1)]
    if np.any(np.abs(nearest - references) > window):
        raise WaveformError("a clock phase misses an edge")
    return nearest


def measure_phases(time, waves):
    """Timing of the two phases from a dict of the eight clock waveforms."""
    edges = {}
    for name in NAMES:
        edges[name, "rising"] = crossings(time, waves[name], "rising")
        edges[name, "falling"] = crossings(time, waves[name], "falling")

    p1_falls, period = clock_edges(time, waves["p1"])
    window = period / 4

    # Skip the first clock period and any edge whose partners may lie past the end
    first = p1_falls[1] - window
    last = time[-1] - window

    def references(name, direction):
        found = edges[name, direction]
        found = found[(found >= first) & (found <= last)]
        if len(found) == 0:
            raise WaveformError(f"no {direction} edge of {name} after the first clock period")
        return found

    def at(name, direction, reference):
        return _nearest(edges[name, direction], reference, window)

    def off(phase, reference):
        return np.max([at(f"p{phase}", "falling", reference),
                       at(f"p{phase}e", "falling", reference),
                       at(f"p{phase}b", "rising", reference),
                       at(f"p{phase}eb", "rising", reference)], axis=0)

    def on(phase, reference):
        return np.min([at(f"p{phase}", "rising", reference),
                       at(f"p{phase}e", "rising", reference),
                       at(f"p{phase}b", "falling", reference),
                       at(f"p{phase}eb", "falling", reference)], axis=0)

    end_1 = references("p1", "falling")
    end_2 = references("p2", "falling")
    return PhaseTiming(
        nonoverlap_12 = on(2, end_1) - off(1, end_1),
        nonoverlap_21 = on(1, end_2) - off(2, end_2),
        lead_1        = end_1 - at("p1e", "falling", end_1),
        lead_2        = end_2 - at("p2e", "falling", end_2),
        lead_1b       = at("p1b", "rising", end_1) - at("p1eb", "rising", end_1),
        lead_2b       = at("p2b", "rising", end_2) - at("p2eb", "rising", end_2),
    )
