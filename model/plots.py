"""Datasheet plots from bench waveforms"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import waveform

SETTLED_AFTER = 12.1e-6
SHOWN = 8e-6


def _save(figure, axes, target, title):
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def phase(folder, target, title):
    """X - MID against V2 - MID from the phase.txt of a bits run."""
    columns = waveform.read(Path(folder) / "phase.txt", ["x", "v2", "mid"])
    time = columns["time"]
    keep = (time >= SETTLED_AFTER) & (time <= SETTLED_AFTER + SHOWN)
    x = columns["x"][keep] - columns["mid"][keep]
    v2 = columns["v2"][keep] - columns["mid"][keep]

    # draw 8 us of the trajectory thin, so that both scrolls stay visible
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    axes.plot(x * 1e3, v2 * 1e3, linewidth=0.4, color="tab:blue")
    axes.set_xlabel("X - MID (mV)")
    axes.set_ylabel("V2 - MID (mV)")
    _save(figure, axes, target, title)


def wakeup(folders, target, title):
    """X - MID after the first release, one trace for each wakeup run folder."""
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for folder in folders:
        columns = waveform.read(Path(folder) / "wakeup.txt", ["x", "mid", "pd_n"])
        time = columns["time"]
        release = waveform.rising_edges(time, columns["pd_n"], np.max(columns["pd_n"]) / 2)
        if len(release) == 0:
            raise SystemExit(f"{folder}: PD_N never rises")
        keep = (time >= release[0]) & (time <= release[0] + 2e-6)
        shown = (time[keep] - release[0]) * 1e6
        axes.plot(shown, (columns["x"][keep] - columns["mid"][keep]) * 1e3, linewidth=0.6,
                  label=Path(folder).name)
    swing = waveform.OUTER_SWING_V / 2 * 1e3
    for level in (swing, -swing):
        axes.axhline(level, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time after PD_N release (us)")
    axes.set_ylabel("X - MID (mV)")
    axes.legend(fontsize=8)
    _save(figure, axes, target, title)


def diode(folders, target, title):
    """Diode current against X - MID, one trace for each diode_iv run folder."""
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for folder in folders:
        columns = waveform.read(Path(folder) / "diode_iv.txt", ["idiode", "offset"])
        axes.plot(columns["offset"] * 1e3, columns["idiode"] * 1e6, linewidth=0.8, label=Path(folder).name)
    axes.set_xlim(-450, 450)
    axes.set_xlabel("X - MID (mV)")
    axes.set_ylabel("current from the diode into X (uA)")
    axes.legend(fontsize=8)
    _save(figure, axes, target, title)


def spectrum(signal, interval, smooth=9):
    """One-sided power spectrum of signal (Hann window), smoothed over smooth bins, normalized."""
    power = np.abs(np.fft.rfft((signal - np.mean(signal)) * np.hanning(len(signal)))) ** 2
    power = np.convolve(power, np.ones(smooth) / smooth, mode="same")
    return np.fft.rfftfreq(len(signal), interval), power / np.sum(power)


def model(folders, target, title):
    """The model's X against the transistors' in time and in spectrum, from a model run folder."""
    columns = waveform.read(Path(folders[0]) / "compare.txt", ["transistors", "model"])
    time = columns["time"]
    interval = time[1] - time[0]
    figure, (trace, power) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100)

    # 2 us of each
    shown = time <= 2e-6
    trace.plot(time[shown] * 1e6, columns["transistors"][shown] * 1e3, linewidth=0.7, label="transistors")
    trace.plot(time[shown] * 1e6, columns["model"][shown] * 1e3, linewidth=0.7, label="model")
    trace.set_xlabel("time (us)")
    trace.set_ylabel("X - MID (mV)")
    trace.legend(fontsize=8)

    # spectra of the whole window
    for name in ("transistors", "model"):
        frequency, share = spectrum(columns[name], interval)
        keep = (frequency > 0) & (frequency <= 100e6)
        power.semilogy(frequency[keep] * 1e-6, share[keep], linewidth=0.7, label=name)
    power.set_xlabel("frequency (MHz)")
    power.set_ylabel("share of the power")
    power.legend(fontsize=8)
    power.grid(True, linewidth=0.3)
    _save(figure, trace, target, title)


def trace(folders, target, title):
    """X, V2 and MIDG, and REF - MIDG, against time from the trace.txt of each run folder.

    A folder given as LABEL=FOLDER is titled LABEL, any other by its bench and corner.
    """
    figure, axes = plt.subplots(2, len(folders), figsize=(3.6 * len(folders), 5), dpi=100, squeeze=False)
    for column, entry in enumerate(folders):
        label, _, folder = entry.rpartition("=")
        label = label or f"{Path(folder).parent.name} at {Path(folder).name}"
        columns = waveform.read(Path(folder) / "trace.txt", ["x", "v2", "ref", "midg", "mid"])
        time = columns["time"] * 1e6
        keep = time >= 9.5
        nodes, offset = axes[0][column], axes[1][column]

        # tank nodes about the filtered mid-rail
        for name in ("x", "v2", "midg"):
            nodes.plot(time[keep], columns[name][keep], linewidth=0.3 if name != "midg" else 0.8, label=name.upper())
        nodes.set_ylabel("V")
        nodes.set_title(label, fontsize=9)
        nodes.legend(fontsize=7, loc="lower right")
        nodes.grid(True, linewidth=0.3)

        # the diode's reference against the inductor's
        offset.plot(time[keep], (columns["ref"][keep] - columns["midg"][keep]) * 1e3, linewidth=0.6)
        offset.set_xlabel("time (us)")
        offset.set_ylabel("REF - MIDG (mV)")
        offset.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


KINDS = {"phase": phase, "wakeup": wakeup, "diode": diode, "model": model, "trace": trace}


def main():
    if len(sys.argv) < 5 or sys.argv[1] not in KINDS:
        raise SystemExit("usage: python -m model.plots phase|wakeup|diode|model|trace OUTPUT_PNG TITLE RUN_FOLDER...")
    kind, target, title, folders = sys.argv[1], Path(sys.argv[2]), sys.argv[3], sys.argv[4:]
    if kind == "phase":
        phase(folders[0], target, title)
    else:
        KINDS[kind](folders, target, title)


if __name__ == "__main__":
    sys.exit(main())
