"""Raw bits of the normalized core"""

import sys
from pathlib import Path

import numpy as np

from model import chua, window

# typical core, tau0 = R C2 = 16 ns
ALPHA = 10.7
BETA = 17.3
GAMMA = 0.04
GP_R = -0.2
GA_R = -1.65
OFFSET = 0.0
SEED = 20240

# knee voltage of the typical diode, for offsets given in mV
KNEE_MV = 140.0

# 2 MHz samples are 31.25 tau0 apart. The 0.02 tau0 step is shortened to 1563 steps a period,
# so that every sample falls on the integration grid.
SAMPLE_PERIOD = 31.25
STEPS_PER_SAMPLE = 1563


def bits(count, seed=SEED, diode_offset_mv=0.0):
    """COUNT raw bits: x against the comparator offset, once per clock, from a seeded start.

    diode_offset_mv shifts the diode's centre, as a random offset of the diode and ota_a does.
    Beyond the servo's capture range the core falls into the periodic orbit.
    """
    if count < 1:
        raise ValueError("count must be positive")
    table_u, table_f = chua.tanh_diode(GA_R)
    parameters = np.array([ALPHA, BETA, GAMMA, GP_R, diode_offset_mv / KNEE_MV, window.SERVO, 0.0,
                           window.PREFILTER, window.WIDTH])

    # start as after release: x held 20 to 60 mV off MID, the rest at rest
    rng = np.random.default_rng(seed)
    state = np.array([rng.choice((-1.0, 1.0)) * rng.uniform(0.15, 0.4), 0.0, 0.0, 0.0, 0.0])

    step = SAMPLE_PERIOD / STEPS_PER_SAMPLE
    x, _, _ = chua.run(state, step, count * STEPS_PER_SAMPLE, STEPS_PER_SAMPLE, parameters, table_u, table_f)
    if not np.all(np.isfinite(x)):
        raise RuntimeError("the core diverged")
    return (x > OFFSET).astype(np.uint8)


def longest_run(values):
    """Length of the longest run of equal values."""
    edges = np.flatnonzero(np.diff(values)) + 1
    bounds = np.concatenate(([0], edges, [len(values)]))
    return int(np.max(np.diff(bounds)))


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: python3 -m model.stream COUNT FILE [DIODE_OFFSET_MV]")
    try:
        count = int(arguments[0])
    except ValueError:
        raise SystemExit(f"COUNT must be a whole number, not {arguments[0]!r}")
    if count < 1:
        raise SystemExit("COUNT must be positive")
    try:
        offset_mv = float(arguments[2]) if len(arguments) == 3 else 0.0
    except ValueError:
        raise SystemExit(f"DIODE_OFFSET_MV must be a number, not {arguments[2]!r}")
    if not np.isfinite(offset_mv):
        raise SystemExit("DIODE_OFFSET_MV must be finite")
    target = Path(arguments[1])

    print(f"integrating {count} samples of the core, diode offset {offset_mv:g} mV", flush=True)
    values = bits(count, diode_offset_mv=offset_mv)
    target.write_text("".join("01"[value] for value in values) + "\n")
    print(f"wrote {count} bits to {target}: ones fraction {np.mean(values):.3f}, "
          f"{int(np.sum(np.diff(values) != 0))} bit changes, longest run {longest_run(values)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
