#!/usr/bin/env python3
# =============================================================================
# phase_post.py  Clock non-overlap and early-phase lead
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.phases import NAMES, measure_phases  # noqa: E402
from purif.waveform import read_columns, record, report  # noqa: E402


def measure():
    data = read_columns(record("phases.dat"), 1 + len(NAMES))
    waves = {name: data[:, column] for column, name in enumerate(NAMES, 1)}
    timing = measure_phases(data[:, 0], waves)
    return {
        "nonoverlap_min_ns": timing.nonoverlap.min() * 1e9,
        "nonoverlap_max_ns": timing.nonoverlap.max() * 1e9,
        "lead_min_ns":       timing.lead.min() * 1e9,
        "lead_max_ns":       timing.lead.max() * 1e9,
    }


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(f"usage: {sys.argv[0]}")
    sys.exit(report("phase_post", measure))
