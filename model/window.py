"""Chaotic window of the normalized core with the measured diode and gyrator"""

import sys
from pathlib import Path

import numpy as np

from model import core, measure, waveform

# sweep grid and run length, in tau0 = R C2
ALPHAS = np.arange(6.0, 16.01, 1.0)
BETAS = np.arange(10.0, 26.01, 1.5)
LENGTH = 3000.0
SETTLE = 300.0
STEP = 0.01
KEEP_EVERY = 10
BAND_BETAS = np.arange(8.0, 26.01, 0.25)

# starts: x held off the centre at the release, and a state on the large orbit around both scrolls
RELEASE = 0.2
CHAOS = 0.3

# The large orbit is seeded where it is the only attractor (an active inductor at a low beta), from
# x = ORBIT Vk, and its end state starts every run on the orbit. A start of x alone at y = z = 0
# falls into the double scroll at points where the orbit still coexists with it.
ORBIT = 5.0
ORBIT_SEED = (14.0, 11.0, -0.2)
ORBIT_SETTLE = 1500.0
ORBIT_SWING = 3.0

# shortest diode lag, in tau0: twice the step, which the integrator of the lag needs
LAG_FLOOR = 0.02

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


def x_load(folder):
    """Diode lag (s) and the capacitance at X, MIM and devices without the lag (F), from an xcap run."""
    lag_ns, c_x_ff = waveform.need(waveform.figures_of(Path(folder) / "run.log"),
                                   ["diode_lag_ns", "c_x_ff"], folder)
    if not lag_ns >= 0 or not c_x_ff > 0:
        raise SystemExit(f"{folder}: diode lag {lag_ns} ns or capacitance {c_x_ff} fF out of range")
    return lag_ns * 1e-9, c_x_ff * 1e-15


def integrate(alpha, beta, gamma, gp, table_u, table_f, lag, start, length):
    """x every KEEP_EVERY steps and the end state; start is a first x in Vk with y and z at rest,
    or a whole state."""
    curves = core.Curves((table_u, table_f), core.linear(), core.linear())
    parameters = np.zeros(10)
    parameters[[core.ALPHA, core.BETA, core.GAMMA, core.GP]] = alpha, beta, gamma, gp
    parameters[[core.SERVO, core.LAG, core.WIDTH]] = SERVO, PREFILTER, WIDTH
    parameters[core.LAG_DIODE] = max(lag, LAG_FLOOR)
    if np.ndim(start) == 0:
        state = np.array([start, 0.0, 0.0, np.interp(start, table_u, table_f), 0.0, 0.0])
    else:
        state = np.array(start, dtype=float)
    count = int(length / (STEP * KEEP_EVERY))
    x, _, end = core.sample(state, STEP, STEP * KEEP_EVERY, count, parameters, *curves.arguments(), 0.0)
    return x[:, 0], end


def orbit_state(gamma, table_u, table_f, lag=LAG_FLOOR):
    """A state on the large orbit, from the seed point."""
    alpha, beta, gp = ORBIT_SEED
    x, end = integrate(alpha, beta, gamma, gp, table_u, table_f, lag, ORBIT, ORBIT_SETTLE)
    tail = x[len(x) // 2:]
    if not np.all(np.isfinite(x)) or np.percentile(np.abs(tail), 99) < ORBIT_SWING:
        raise SystemExit(f"no large orbit at the seed point alpha {alpha}, beta {beta}, g_p R {gp}")
    return end


def judge(alpha, beta, gamma, gp, table_u, table_f, lag=LAG_FLOOR, start=RELEASE):
    """Scroll changes per 100 tau0, dwell_cv and outer swing of one run.

    lag is the diode's lag in tau0; start is the first x in Vk with y and z at rest, or a state.
    """
    x, _ = integrate(alpha, beta, gamma, gp, table_u, table_f, lag, start, LENGTH)
    time = np.arange(1, len(x) + 1) * STEP * KEEP_EVERY
    keep = time >= SETTLE
    if not np.all(np.isfinite(x)) or np.max(np.abs(x)) > 50:
        return 0.0, 0.0, np.inf
    swing = float(np.percentile(np.abs(x[keep]), 99))
    exits = measure.band_exits(time[keep], x[keep], np.zeros(np.sum(keep)), swing / 2)
    changes = measure.scroll_changes(exits)
    rate = len(changes) / (LENGTH - SETTLE) * 100
    return rate, measure.dwell_cv(changes), swing


def chaotic(alpha, beta, gamma, gp, table_u, table_f, lag=LAG_FLOOR):
    """dwell_cv from the release."""
    return judge(alpha, beta, gamma, gp, table_u, table_f, lag, RELEASE)[1]


def sweep(table_u, table_f, gamma, gp, lag=LAG_FLOOR):
    """dwell_cv from the release over the alpha-beta grid."""
    grid = np.zeros((len(BETAS), len(ALPHAS)))
    for row, beta in enumerate(BETAS):
        for column, alpha in enumerate(ALPHAS):
            grid[row, column] = chaotic(alpha, beta, gamma, gp, table_u, table_f, lag)
        print(f"  beta {beta:5.1f}: " + " ".join(f"{value:4.2f}" for value in grid[row]), flush=True)
    return grid


def band(betas, spreads, beta, floor=CHAOS):
    """Edges of the run of chaotic betas that holds beta, and the margin to the nearer edge.

    The margin is a share of beta, negative when beta lies outside every chaotic run (then the
    distance to the nearest chaotic beta). Edges are taken halfway to the first beta outside.
    """
    betas, spreads = np.asarray(betas, dtype=float), np.asarray(spreads, dtype=float)
    if len(betas) != len(spreads) or len(betas) < 2 or np.any(np.diff(betas) <= 0):
        raise ValueError("betas must rise and match the spreads")
    good = spreads >= floor
    if not np.any(good):
        return np.nan, np.nan, -np.inf
    if not betas[0] <= beta <= betas[-1]:
        raise ValueError("beta lies outside the scanned range")
    half = 0.5 * (betas[1] - betas[0])
    index = int(np.argmin(np.abs(betas - beta)))
    if not good[index]:
        nearest = betas[good][np.argmin(np.abs(betas[good] - beta))]
        return np.nan, np.nan, -(abs(nearest - beta) - half) / beta
    low = index
    while low > 0 and good[low - 1]:
        low -= 1
    high = index
    while high < len(betas) - 1 and good[high + 1]:
        high += 1
    low_edge = betas[low] - half if low > 0 else -np.inf
    high_edge = betas[high] + half if high < len(betas) - 1 else np.inf
    return low_edge, high_edge, min(beta - low_edge, high_edge - beta) / beta


def orbit_coexists(alpha, beta, gamma, gp, table_u, table_f, lag, knee, corner):
    """Whether a start on the large orbit stays periodic at the design point, None where the seed
    point holds no orbit with these curves."""
    def report(name, start):
        here = judge(alpha, beta, gamma, gp, table_u, table_f, lag, start)
        print(f"{corner} design point from {name}: alpha {alpha:.2f}, beta {beta:.2f}: "
              f"{here[0]:.1f} changes per 100 tau0, dwell_cv {here[1]:.2f}, "
              f"outer swing {here[2] * knee * 1e3:.0f} mV", flush=True)
        return here

    report("the release", RELEASE)
    try:
        orbit = orbit_state(gamma, table_u, table_f, lag)
    except SystemExit as error:
        print(f"{corner} orbit_coexists: not decided, {error}", flush=True)
        return None
    return bool(report("the large orbit", orbit)[1] < CHAOS)


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: python -m model.window OUTPUT_PNG ALPHA CORNER:DIODE_RUN:GYRATOR_RUN[:XCAP_RUN] ...")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target, alpha_given, runs = Path(sys.argv[1]), float(sys.argv[2]), sys.argv[3:]
    undecided = []
    figure, axes = plt.subplots(1, len(runs), figsize=(4 * len(runs), 3.6), dpi=90, squeeze=False)
    for panel, run in zip(axes[0], runs):
        fields = run.split(":")
        if len(fields) not in (3, 4):
            raise SystemExit(f"{run}: give CORNER:DIODE_RUN:GYRATOR_RUN[:XCAP_RUN]")
        corner, diode_run, gyrator_run = fields[:3]
        table_u, table_f, knee, ga_r = diode_table(diode_run)
        beta, gamma, gp = gyrator_losses(gyrator_run)

        # alpha and the diode's lag from the X load, with tau0 = R C2 of the same corner
        alpha, lag = alpha_given, LAG_FLOOR
        if len(fields) == 4:
            r_ohm, = waveform.need(waveform.figures_of(Path(diode_run) / "run.log"), ["r_ohm"], diode_run)
            c2_f, = waveform.need(waveform.figures_of(Path(gyrator_run) / "run.log"), ["c2"], gyrator_run)
            lag_s, c_x_f = x_load(fields[3])
            alpha, lag = c2_f / c_x_f, max(lag_s / (r_ohm * c2_f), LAG_FLOOR)
        print(f"{corner}: knee {knee * 1e3:.0f} mV, Ga R {ga_r:.3f}, beta {beta:.2f}, gamma {gamma:.3f}, "
              f"g_p R {gp:.3f}, alpha {alpha:.2f}, diode lag {lag:.4f} tau0", flush=True)
        grid = sweep(table_u, table_f, gamma, gp, lag)

        # chaotic band in beta at the design alpha, from both starts
        spreads = [chaotic(alpha, value, gamma, gp, table_u, table_f, lag) for value in BAND_BETAS]
        low, high, margin = band(BAND_BETAS, spreads, beta)
        print(f"{corner} band: beta {low:.2f} to {high:.2f} at alpha {alpha:.2f}", flush=True)
        print(f"{corner} beta_margin_pct = {margin * 100:.1f}", flush=True)

        # design point: beta from the gyrator bench, alpha from C2 over C1
        panel.imshow(grid, origin="lower", aspect="auto", vmin=0, vmax=1.2, cmap="viridis",
                     extent=(ALPHAS[0] - 0.5, ALPHAS[-1] + 0.5, BETAS[0] - 0.75, BETAS[-1] + 0.75))
        panel.plot([alpha], [beta], marker="x", color="red", markersize=10)
        panel.set_title(f"{corner}: g_p R {gp:.2f}, margin {margin * 100:.0f}%", fontsize=9)
        panel.set_xlabel("alpha = C2/C1")
        panel.set_ylabel("beta")
        # whether the large orbit coexists with the double scroll at the design point
        coexists = orbit_coexists(alpha, beta, gamma, gp, table_u, table_f, lag, knee, corner)
        if coexists is None:
            undecided.append(corner)
        else:
            print(f"{corner} orbit_coexists = {int(coexists)}", flush=True)
    figure.suptitle("dwell_cv of the normalized core from the release (0: periodic or one scroll)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    if undecided:
        print(f"orbit_coexists not decided at {', '.join(undecided)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
