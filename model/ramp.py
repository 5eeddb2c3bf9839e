"""Figures of the ramp bench"""

import os
import sys

import numpy as np

from model import measure, waveform

# scroll window, from 1 us after the wake-up
SETTLE = 1e-6
WINDOW = 8e-6


def figures(columns, vdda):
    """Wake-up after the supply ramp, and the scroll figures of the run that follows."""
    time, x, mid, supply = (columns[name] for name in ("time", "x", "mid", "vdda"))
    up = np.flatnonzero(supply >= 0.999 * vdda)
    if len(up) == 0:
        raise SystemExit(f"VDDA never reaches {vdda:g} V")
    ramp_end = time[up[0]]
    found = measure.wake_time(time, x, mid, waveform.OUTER_SWING_V, release=ramp_end)
    if found is None:
        raise SystemExit("X never left the band on both sides after the ramp")

    # count scroll changes in a window after the wake-up
    start = ramp_end + found + SETTLE
    if time[-1] < start + WINDOW:
        raise SystemExit("the run ends before the scroll window closes")
    window = (time >= start) & (time <= start + WINDOW)
    exits = measure.band_exits(time[window], x[window], mid[window], waveform.OUTER_SWING_V / 2)
    changes = measure.scroll_changes(exits)
    return {"t_wake_ramp_us": found * 1e6, "ramp_scroll_changes": len(changes),
            "ramp_dwell_cv": measure.dwell_cv(changes)}


def main():
    columns = waveform.read(waveform.run_folder() / "ramp.txt", ["x", "mid", "vdda"])
    for name, value in figures(columns, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
