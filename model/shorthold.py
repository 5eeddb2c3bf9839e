"""Figures of the shorthold bench"""

import sys

from model import bits, measure, waveform


def figures(columns, vdda, vddd):
    """Wake-up and MID's settling after the one release, and the bit and scroll figures of the 64 samples after it."""
    time, x, mid, release_pin = (columns[name] for name in ("time", "x", "mid", "pd_n"))
    releases = waveform.rising_edges(time, release_pin, vdda / 2)
    if len(releases) != 1:
        raise SystemExit(f"PD_N rises {len(releases)} times, not once")
    release = releases[0]
    found = measure.wake_time(time, x, mid, waveform.OUTER_SWING_V, release=release)
    if found is None:
        raise SystemExit(f"X never left the band on both sides after the release at {release * 1e6:.3f} us")
    settled = measure.settle_time(time, mid)
    result = {"t_wake_us": found * 1e6, "t_mid_settle_us": (settled - release) * 1e6}
    result.update(bits.window_figures(columns, release + bits.AFTER_RELEASE, vdda, vddd))
    return result


def main():
    columns = waveform.read(waveform.run_folder() / "shorthold.txt", ["x", "mid", "raw", "clk", "pd_n"])
    waveform.report(figures(columns, *waveform.supplies()))


if __name__ == "__main__":
    sys.exit(main())
