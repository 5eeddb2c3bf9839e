"""Figures of the bits bench"""

import sys

import numpy as np

from model import measure, waveform

SAMPLES = 64
PERIOD = 0.5e-6
AFTER_RELEASE = 2e-6


def figures(columns, vdda, vddd):
    """ones_fraction, scroll_changes, dwell_cv and the outer swing of one run."""
    time, release_pin = columns["time"], columns["pd_n"]
    releases = waveform.rising_edges(time, release_pin, vdda / 2)
    if len(releases) != 1:
        raise SystemExit(f"PD_N rises {len(releases)} times, not once")
    return window_figures(columns, releases[0] + AFTER_RELEASE, vdda, vddd)


def window_figures(columns, first, vdda, vddd):
    """Bit and scroll figures of the 64 samples from the first rising CLK edge after first."""
    time, x, mid, raw, clock = (columns[name] for name in ("time", "x", "mid", "raw", "clk"))

    # take the samples from the first edge on
    edges = waveform.rising_edges(time, clock, vddd / 2)
    edges = edges[edges >= first][:SAMPLES]
    if len(edges) < SAMPLES:
        raise SystemExit(f"only {len(edges)} clock edges after {first * 1e6:g} us")
    end = edges[-1] + PERIOD
    if end > time[-1]:
        raise SystemExit("the run ends before the last sample is read")

    # read RAW half a period after each edge, long after the decision
    read_at = edges + PERIOD / 2
    bits = (np.interp(read_at, time, raw) > vdda / 2).astype(int)

    window = (time >= edges[0]) & (time <= end)
    exits = measure.band_exits(time[window], x[window], mid[window], waveform.OUTER_SWING_V / 2)
    changes = measure.scroll_changes(exits)
    above_mid = measure.time_above(time[window], x[window], mid[window])

    # X against MID at the edges themselves, where the comparator decides: a core whose scroll
    # changes lock to CK sits on one side at the edges more often than over the whole time
    at_edges = float(np.mean(np.interp(edges, time, x) > np.interp(edges, time, mid)))
    return {
        "ones_fraction": measure.ones_fraction(bits),
        "scroll_changes": len(changes),
        "dwell_cv": measure.dwell_cv(changes),
        "above_mid": above_mid,
        "above_at_edges": at_edges,
        "edge_excess": at_edges - above_mid,
        "outer_swing_v": float(np.percentile(np.abs(x[window] - mid[window]), 99)),
    }


def main():
    columns = waveform.read(waveform.run_folder() / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    waveform.report(figures(columns, *waveform.supplies()))


if __name__ == "__main__":
    sys.exit(main())
