"""Chaotic window of the normalized core with the measured diode and gyrator"""

import sys
from pathlib import Path

import numpy as np

from model import chua, measure, waveform

# sweep grid and run length, in tau0 = R C2
ALPHAS = np.arange(6.0, 16.01, 1.0)
BETAS = np.arange(10.0, 26.01, 1.5)
LENGTH = 3000.0
SETTLE = 300.0
STEP = 0.01
KEEP_EVERY = 10

# servo of the circuit at tau0 16 ns and Vk 0.14 V: 10 nA into 1.6 pF, a 0.45 us prefilter and
# an input curve of about 70 mV half-width
SERVO = 6.25e3 * 16e-9 / 0.14
PREFILTER = 0.45e-6 / 16e-9
WIDTH = 0.07 / 0.14


def diode_table(folder, names=("diode_iv.txt",)):
    """Normalized diode curve (u, R i / Vk) and the knee voltage from a diode_iv run.

    The sweeps in names are merged, the first of a repeated offset kept.
    """
    folder = Path(folder)
    sweeps = [waveform.read(folder / name, ["idiode", "offset"]) for name in names]
    r_ohm, ga_r = waveform.need(waveform.figures_of(folder / "run.log"), ["r_ohm", "ga_r"], folder)
    offset, first = np.unique(np.concatenate([sweep["offset"] for sweep in sweeps]), return_index=True)
    current = np.concatenate([sweep["idiode"] for sweep in sweeps])[first]

    # current into the diode, so that the inner slope is negative
    drawn = -current * r_ohm
    knee = float(np.max(np.abs(drawn[np.abs(offset) < 0.4]))) / abs(ga_r)
    if not knee > 0:
        raise SystemExit(f"{folder}: the diode curve has no knee")
    return offset / knee, drawn / knee, knee, ga_r


def gyrator_losses(folder):
    """beta, gamma and g_p R from a gyrator run."""
    return waveform.need(waveform.figures_of(Path(folder) / "run.log"), ["beta", "gamma", "g_p_r"], folder)


def judge(alpha, beta, gamma, gp, table_u, table_f):
    """Scroll changes per 100 tau0, dwell_cv and outer swing of one run from near the origin."""
    parameters = np.array([alpha, beta, gamma, gp, 0.0, SERVO, 0.0, PREFILTER, WIDTH])
    state = np.array([0.2, 0.0, 0.0, 0.0, 0.0])
    x, _, _ = chua.run(state, STEP, int(LENGTH / STEP), KEEP_EVERY, parameters, table_u, table_f)
    time = np.arange(len(x)) * STEP * KEEP_EVERY
    keep = time >= SETTLE
    if not np.all(np.isfinite(x)) or np.max(np.abs(x)) > 50:
        return 0.0, 0.0, np.inf
    swing = float(np.percentile(np.abs(x[keep]), 99))
    exits = measure.band_exits(time[keep], x[keep], np.zeros(np.sum(keep)), swing / 2)
    changes = measure.scroll_changes(exits)
    rate = len(changes) / (LENGTH - SETTLE) * 100
    return rate, measure.dwell_cv(changes), swing


def sweep(table_u, table_f, gamma, gp):
    """dwell_cv over the alpha-beta grid."""
    grid = np.zeros((len(BETAS), len(ALPHAS)))
    for row, beta in enumerate(BETAS):
        for column, alpha in enumerate(ALPHAS):
            grid[row, column] = judge(alpha, beta, gamma, gp, table_u, table_f)[1]
        print(f"  beta {beta:5.1f}: " + " ".join(f"{value:4.2f}" for value in grid[row]), flush=True)
    return grid


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: python -m model.window OUTPUT_PNG ALPHA CORNER:DIODE_RUN:GYRATOR_RUN ...")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target, alpha_now, runs = Path(sys.argv[1]), float(sys.argv[2]), sys.argv[3:]
    figure, axes = plt.subplots(1, len(runs), figsize=(4 * len(runs), 3.6), dpi=90, squeeze=False)
    for panel, run in zip(axes[0], runs):
        corner, diode_run, gyrator_run = run.split(":")
        table_u, table_f, knee, ga_r = diode_table(diode_run)
        beta, gamma, gp = gyrator_losses(gyrator_run)
        print(f"{corner}: knee {knee * 1e3:.0f} mV, Ga R {ga_r:.3f}, beta {beta:.2f}, gamma {gamma:.3f}, "
              f"g_p R {gp:.3f}", flush=True)
        grid = sweep(table_u, table_f, gamma, gp)

        # design point: beta from the gyrator bench, alpha from C2 over the total C1
        panel.imshow(grid, origin="lower", aspect="auto", vmin=0, vmax=1.2, cmap="viridis",
                     extent=(ALPHAS[0] - 0.5, ALPHAS[-1] + 0.5, BETAS[0] - 0.75, BETAS[-1] + 0.75))
        panel.plot([alpha_now], [beta], marker="x", color="red", markersize=10)
        panel.set_title(f"{corner}: g_p R {gp:.2f}, gamma {gamma:.3f}", fontsize=9)
        panel.set_xlabel("alpha = C2/C1")
        panel.set_ylabel("beta")
        here = judge(alpha_now, beta, gamma, gp, table_u, table_f)
        print(f"{corner} design point: alpha {alpha_now:.1f}, beta {beta:.2f}: {here[0]:.1f} changes per "
              f"100 tau0, dwell_cv {here[1]:.2f}, outer swing {here[2] * knee * 1e3:.0f} mV", flush=True)
    figure.suptitle("dwell_cv of the normalized core (0: periodic or one scroll)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    sys.exit(main())
