"""Figures of the supply bench"""

import sys

import numpy as np

from model import bits, waveform

# supply within 2 mV of its corner value for good, then 1 us more before the samples start
SETTLED_V = 2e-3
SETTLE = 1e-6


def figures(columns, vdda, vddd):
    """Bit and scroll figures of the 64 samples from 1 us after the supply is back at vdda."""
    time, supply = columns["time"], columns["vdda"]
    near = np.abs(supply - vdda) <= SETTLED_V
    if not np.any(near):
        raise SystemExit(f"VDDA never reaches {vdda:g} V")
    powered = np.flatnonzero(near)[0]

    # last point away from the corner value after the power-up
    away = np.flatnonzero(~near[powered:]) + powered
    if len(away) == 0:
        raise SystemExit(f"VDDA never leaves {vdda:g} V after the power-up")
    if away[-1] == len(time) - 1:
        raise SystemExit(f"VDDA is not back at {vdda:g} V at the end of the run")
    back = time[away[-1] + 1]
    result = {"t_back_us": back * 1e6}
    result.update(bits.window_figures(columns, back + SETTLE, vdda, vddd))
    return result


def main():
    columns = waveform.read(waveform.run_folder() / "supply.txt", ["x", "mid", "raw", "clk", "vdda"])
    waveform.report(figures(columns, *waveform.supplies()))


if __name__ == "__main__":
    sys.exit(main())
