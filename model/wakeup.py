"""Figures of the wakeup bench"""

import os
import sys

import numpy as np

from model import measure, waveform


def wake(time, x, mid, release, end):
    """Wake-up time after one release, and how far X then passes the band edge."""
    inside = (time >= release - 1e-9) & (time < end)
    found = measure.wake_time(time[inside], x[inside], mid[inside], waveform.OUTER_SWING_V, release=release)
    if found is None:
        raise SystemExit(f"X never left the band on both sides after the release at {release * 1e6:.3f} us")
    after = inside & (time > release + found)
    reach = np.max(np.abs(x[after] - mid[after])) / (waveform.OUTER_SWING_V / 2)
    return found, reach


def figures(columns, vdda):
    """Worse wake-up time of a release from power-down and of one after a short PD_N pulse."""
    time, x, mid, release_pin = (columns[name] for name in ("time", "x", "mid", "pd_n"))
    releases = waveform.rising_edges(time, release_pin, vdda / 2)
    if len(releases) != 2:
        raise SystemExit(f"PD_N rises {len(releases)} times, not twice")
    first, first_reach = wake(time, x, mid, releases[0], releases[1] - 60e-9)
    second, second_reach = wake(time, x, mid, releases[1], time[-1] + 1)
    return {"t_wake_us": max(first, second) * 1e6, "t_wake_first_us": first * 1e6,
            "t_wake_pulse_us": second * 1e6, "band_reach": min(first_reach, second_reach)}


def main():
    columns = waveform.read(waveform.run_folder() / "wakeup.txt", ["x", "mid", "pd_n"])
    for name, value in figures(columns, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
