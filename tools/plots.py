#!/usr/bin/env python3
# =============================================================================
# plots.py  Ring plots for the README from ring records
# =============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from purif.ringfit import fit_ring, ring_samples, step_time  # noqa: E402
from purif.waveform import read_columns  # noqa: E402

TIME, VOUT, STEP, P1 = range(4)


def plot_ring(record, title, view, out):
    data = read_columns(record, 6)
    time, vout = data[:, TIME], data[:, VOUT]
    step = step_time(time, data[:, STEP])
    window, samples, fs = ring_samples(time, vout, data[:, STEP], data[:, P1])
    fit = fit_ring(samples, fs)

    # Fitted ring: the predictor's pole started from the first two samples
    predicted = np.empty_like(samples)
    predicted[:2] = samples[:2]
    for n in range(2, len(samples)):
        predicted[n] = fit.a1 * predicted[n - 1] + fit.a2 * predicted[n - 2] + fit.c

    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    shown = time >= step - 0.1 * (time[-1] - step)
    axes.plot(time[shown] * 1e6, vout[shown], color="0.7", linewidth=0.6, label="vout")
    axes.plot(window * 1e6, samples, ".", markersize=3, color="C0", label="end of phase 1")
    axes.plot(window * 1e6, predicted, color="C3", linewidth=0.8, label="fitted pole")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    f0 = f"{fit.f0 / 1e6:.4g} MHz" if fit.f0 >= 1e6 else f"{fit.f0 / 1e3:.4g} kHz"
    axes.set_title(f"{title}: f0 {f0}, Q {fit.q:.3g} ({view})", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"{out}: f0 {fit.f0:.6g} Hz, Q {fit.q:.4g}")


def main():
    parser = argparse.ArgumentParser(description="README ring plots from ring.dat records")
    parser.add_argument("fm_record")
    parser.add_argument("am_record")
    parser.add_argument("--view", default="extracted op-amp", help="view named in the titles")
    arguments = parser.parse_args()
    plot_ring(arguments.fm_record, "FM ring at tt", arguments.view, ROOT / "doc" / "fm_ring_tt.png")
    plot_ring(arguments.am_record, "AM ring at tt", arguments.view, ROOT / "doc" / "am_ring_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
