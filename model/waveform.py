"""ngspice wrdata files and bench logs"""

import os
import re
from pathlib import Path

import numpy as np

# Typical outer swing: 99th percentile of |X - MID| in the bits bench at tt on the schematic,
# 0.298 V in the run of 2026-12-24 (signoff sim bits --corner tt)
OUTER_SWING_V = 0.30


def run_folder():
    """The folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def supplies():
    """VDDA and VDDD of the current bench run, VDDD defaulting to VDDA."""
    vdda = float(os.environ["SIGNOFF_VDD"])
    return vdda, float(os.environ.get("SIGNOFF_VDDD", vdda))


def report(figures):
    """Print each figure as a 'name = value' line of the bench log."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read(path, names):
    """Columns of a wrdata file as a dict: time, then one entry per name."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path} is garbled: {error}")
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SystemExit(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path} holds a non-finite value")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise SystemExit(f"{path}: {name} is on another time grid; linearize before wrdata")
        columns[name] = data[:, 2 * index + 1]
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    t0, t1 = time[index - 1], time[index]
    s0, s1 = signal[index - 1], signal[index]
    return t0 + (threshold - s0) / (s1 - s0) * (t1 - t0)


def figures_of(log):
    """Every 'name = value' line of a bench log, as a dict."""
    path = Path(log)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"{path}: {match.group(1)} is not a number")
    return found


def need(found, names, where):
    """The named figures, or a failure naming the first one missing."""
    for name in names:
        if name not in found:
            raise SystemExit(f"{where}: no figure {name}")
    return [found[name] for name in names]
