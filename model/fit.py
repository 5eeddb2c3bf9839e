"""Model parameters from the block runs"""

import re
from pathlib import Path

import numpy as np

from model import core, measure, waveform, window

# servo of the circuit in volts and seconds, from the normalized values of the window sweep
# (tau0 16 ns, Vk 0.14 V)
SERVO_SLEW = window.SERVO * 0.14 / 16e-9
PREFILTER_S = window.PREFILTER * 16e-9
SERVO_WIDTH_V = window.WIDTH * 0.14

# diode lags searched, in seconds
LAGS = np.linspace(0.0, 5e-9, 5001)


def centre_slope(offset, current, r_ohm, span=0.02):
    """Ga R from a line through the I-V points within span volts of the current's zero."""
    offset, current = np.asarray(offset, dtype=float), np.asarray(current, dtype=float)
    if len(offset) != len(current) or len(offset) < 3:
        raise ValueError("the I-V table needs at least three points of equal length columns")
    if not np.all(np.isfinite(offset)) or not np.all(np.isfinite(current)):
        raise ValueError("the I-V table holds a non-finite value")
    if not r_ohm > 0:
        raise ValueError("R must be positive")
    order = np.argsort(offset)
    offset, current = offset[order], current[order]

    # find the zero crossing nearest the middle of the sweep
    crossings = np.flatnonzero(np.sign(current[1:]) != np.sign(current[:-1]))
    if len(crossings) == 0:
        raise ValueError("the diode current never crosses zero")
    first = crossings[np.argmin(np.abs(offset[crossings]))]
    zero = offset[first] - current[first] * (offset[first + 1] - offset[first]) / (current[first + 1] - current[first])

    near = np.abs(offset - zero) <= span
    if np.sum(near) < 2:
        near = np.zeros(len(offset), dtype=bool)
        near[first:first + 2] = True
    slope = np.polyfit(offset[near], current[near], 1)[0]
    return float(-slope * r_ohm), float(zero)


def diode(folder):
    """Diode curve across the rails, knee, Ga R, R and centre offset of a model diode run."""
    table_u, table_f, knee, ga_r = window.diode_table(folder, ("diode_high.txt", "diode_low.txt"))
    r_ohm, centre_mv = waveform.need(waveform.figures_of(Path(folder) / "run.log"), ["r_ohm", "v_center_mv"], folder)
    return {
        "curve": (table_u, table_f),
        "knee_v": knee,
        "ga_r": ga_r,
        "r_ohm": r_ohm,
        "centre_mv": centre_mv,
    }


def admittance(path):
    """Frequency and complex admittance of a wrdata file of its real and imaginary parts."""
    columns = waveform.read(path, ["real", "imag"])
    frequency = columns["time"]
    if np.any(np.diff(frequency) <= 0) or not frequency[0] > 0:
        raise SystemExit(f"{path}: the frequencies do not rise from above zero")
    return frequency, columns["real"] + 1j * columns["imag"]


def x_load(frequency, value, lags=LAGS):
    """g0, t_d and C of Y = g0 / (1 + j w t_d) + j w C, fitted to the admittance at X.

    For each lag on the grid g0 and C follow by least squares; the lag with the least residual wins.
    Returns g0, t_d, C and the residual relative to |Y|.
    """
    frequency, value = np.asarray(frequency, dtype=float), np.asarray(value, dtype=complex)
    if len(frequency) != len(value) or len(frequency) < 4:
        raise ValueError("the fit needs at least four frequencies with one admittance each")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(value)) or not np.all(frequency > 0):
        raise ValueError("the admittance table holds a bad value")
    omega = 2 * np.pi * frequency
    target = np.concatenate([value.real, value.imag])
    best = None
    for lag in lags:
        columns = np.column_stack([1 / (1 + 1j * omega * lag), 1j * omega])
        matrix = np.vstack([columns.real, columns.imag])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        residual = float(np.sum((matrix @ solution - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, lag, solution)
    residual, lag, (g0, capacitance) = best
    return float(g0), float(lag), float(capacitance), float(np.sqrt(residual / np.sum(np.abs(value) ** 2)))


def gyrator(folder, root, r_ohm):
    """The tank of the core from a gyrator run: L, C2, beta, gamma and the admittance table.

    The bench has its own copies of R and C2. The model takes L and the series loss rs from it,
    and beta = R^2 C2 / L and gamma = rs R C2 / L with nrcore's R and C2 as drawn in
    spice/core.spice, at the MIM density of the bench's copy.
    """
    names = ["beta", "gamma", "g_p_r", "l_uh", "c2_pf", "v2_offset_mv"]
    values = waveform.need(waveform.figures_of(Path(folder) / "run.log"), names, folder)
    bench = dict(zip(names, values))
    inductance = bench["l_uh"] * 1e-6
    c2_bench = bench["c2_pf"] * 1e-12
    r_bench = np.sqrt(bench["beta"] * inductance / c2_bench)
    series = bench["gamma"] * inductance / (r_bench * c2_bench)

    # C2 as drawn
    drawn = mim_capacitors([Path(root) / "spice" / "core.spice"]).get("xc2")
    copy = mim_capacitors([Path(root) / "benches" / "gyrator.sp"]).get("xc2")
    if drawn is None or copy is None:
        raise ValueError("spice/core.spice or benches/gyrator.sp has lost C2")
    c2_f = c2_bench * drawn[0] * drawn[1] / (copy[0] * copy[1])

    frequency, value = admittance(Path(folder) / "gyrator_y.txt")
    return {
        "beta": r_ohm ** 2 * c2_f / inductance,
        "gamma": series * r_ohm * c2_f / inductance,
        "g_p_r": bench["g_p_r"] * r_ohm / r_bench,
        "l_uh": bench["l_uh"],
        "c2_f": c2_f,
        "r_bench_ohm": r_bench,
        "series_ohm": series,
        "v2_offset_mv": bench["v2_offset_mv"],
        "frequency": frequency,
        "admittance": value,
    }


def gyrator_cells(root):
    """Cells of ota_a (V2 - MIDG into Y) and of ota_b (MIDG - Y into V2) in spice/gyrator.spice."""
    text = (Path(root) / "spice" / "gyrator.spice").read_text()
    nets = re.findall(r"(?im)^\s*x\w+\s+(?:\S+\s+){5}(\S+)\s+(\S+)\s+(\S+)\s+ota\s*$", text)
    cells = nets.count(("V2", "MIDG", "Y")), nets.count(("MIDG", "Y", "V2"))
    if min(cells) < 1:
        raise ValueError("spice/gyrator.spice has no ota_a or no ota_b")
    return cells


def transfer(path, cells, scale):
    """Unit-slope transfer curve of an OTA sweep: u = (v - v0) / scale, f = cells I / (gm scale).

    v0 is where the current crosses zero and gm the slope of cells I there, so that the curve
    passes through the origin with slope 1 whatever the sign of the current. Returns u, f and gm.
    """
    columns = waveform.read(path, ["current"])
    voltage, current = columns["time"], cells * columns["current"]
    if len(voltage) < 5 or np.any(np.diff(voltage) <= 0):
        raise SystemExit(f"{path}: the sweep does not rise")
    crossings = np.flatnonzero(np.sign(current[1:]) != np.sign(current[:-1]))
    if len(crossings) != 1:
        raise SystemExit(f"{path}: the current crosses zero {len(crossings)} times")
    first = crossings[0]
    zero = voltage[first] - current[first] * (voltage[first + 1] - voltage[first]) / (current[first + 1] - current[first])
    gm = float(np.interp(zero, voltage, np.gradient(current, voltage)))
    if gm == 0 or not scale > 0:
        raise SystemExit(f"{path}: no slope at the zero crossing")
    return (voltage - zero) / scale, current / (gm * scale), abs(gm)


def otas(folder, root, knee, r_ohm):
    """ota_a's and ota_b's curves in the model's units: y for ota_a, z for ota_b."""
    cells_a, cells_b = gyrator_cells(root)
    ota_a = transfer(Path(folder) / "ota.txt", cells_a, knee)
    gm_b = transfer(Path(folder) / "ota.txt", cells_b, 1.0)[2]
    ota_b = transfer(Path(folder) / "ota.txt", cells_b, knee / (r_ohm * gm_b))
    return {"ota_a": ota_a[:2], "ota_b": ota_b[:2], "gm_a": ota_a[2], "gm_b": gm_b, "cells": (cells_a, cells_b)}


def curves(diode_fit, ota_fit):
    """The integrator's curves."""
    return core.Curves(diode_fit["curve"], ota_fit["ota_a"], ota_fit["ota_b"])


def shunt_loss(tank, r_ohm, tau0, frequency):
    """g_p R at a frequency: R Re Y less the series loss's share, gamma beta / (w tau0)^2.

    It is the gyrator bench's g_p R, taken at another frequency than 30 MHz.
    """
    if not tank["frequency"][0] <= frequency <= tank["frequency"][-1]:
        raise SystemExit(f"{frequency * 1e-6:.1f} MHz lies outside the gyrator's admittance table")
    real = np.interp(frequency, tank["frequency"], tank["admittance"].real)
    return float(r_ohm * real - tank["gamma"] * tank["beta"] / (2 * np.pi * frequency * tau0) ** 2)


def mim_capacitors(files):
    """Every MIM capacitor of the netlists as {instance: (w, l)}, in um."""
    found = {}
    for path in files:
        for line in Path(path).read_text().splitlines():
            match = re.match(r"(?i)^\s*(x\w+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\b(.*)", line)
            if match:
                sizes = dict(re.findall(r"(?i)\b(w|l)\s*=\s*([0-9.]+)", match.group(2)))
                if "w" not in sizes or "l" not in sizes:
                    raise ValueError(f"{path}: {match.group(1)} has no w and l")
                found[match.group(1).lower()] = (float(sizes["w"]), float(sizes["l"]))
    return found


def c1_size(root):
    """w and l of C1's MIM capacitor in spice/core.spice."""
    found = mim_capacitors([Path(root) / "spice" / "core.spice"])
    if "xc1" not in found:
        raise ValueError("spice/core.spice has lost C1")
    return found["xc1"]


def comparator_offset(columns, vdd, ramps):
    """Comparator offset in volts from a slow ramp up and down.

    Each decision is read just before the next clock edge. On each ramp the flip lies between the
    input of the last decision before it and the first one after it; the offset is the mean of the
    two ramps' midpoints. ramps holds the (start, end) times of the rising and the falling ramp.
    """
    time, raw, clock, difference = (columns[name] for name in ("time", "raw", "ck", "diff"))
    edges = waveform.rising_edges(time, clock, vdd / 2)
    decided = np.interp(edges[1:] - 2e-9, time, raw) > vdd / 2
    inputs = np.interp(edges[:-1], time, difference)
    midpoints = []
    for (start, end), rising in zip(ramps, (True, False)):
        inside = (edges[:-1] >= start) & (edges[:-1] <= end)
        bits, levels = decided[inside], inputs[inside]
        flips = np.flatnonzero(bits[1:] != bits[:-1])
        if len(flips) != 1 or bits[0] == rising:
            raise SystemExit(f"the comparator flips {len(flips)} times on the ramp from {start * 1e6:g} us")
        midpoints.append((levels[flips[0]] + levels[flips[0] + 1]) / 2)
    return float(np.mean(midpoints))


def macro_x(columns, start, end):
    """X - MID of the transistor run between start and end, and its time step."""
    time = columns["time"]
    inside = (time >= start) & (time <= end)
    if np.sum(inside) < 1000:
        raise SystemExit("the transistor run has too few points between the sample window's ends")
    steps = np.diff(time[inside])
    if np.ptp(steps) > 1e-3 * np.mean(steps):
        raise SystemExit("the transistor run is not on an even time grid; linearize before wrdata")
    return columns["x"][inside] - columns["mid"][inside], float(np.mean(steps))


def parameters(diode_fit, tank, load, offset_a_v=None, g_p_r=None):
    """Model parameter vector, tau0, knee and ota_a's offset.

    x is measured from the point where the gyrator holds V2 (ota_a's offset from MID), so the
    diode table, which is taken against MID, and the servo's MIDG target sit that far off. g_p R
    is the gyrator bench's, at 30 MHz, unless given.
    """
    knee = diode_fit["knee_v"]
    c2_f = tank["c2_f"]
    tau0 = diode_fit["r_ohm"] * c2_f
    if offset_a_v is None:
        offset_a_v = tank["v2_offset_mv"] * 1e-3
    shift = -offset_a_v / knee
    vector = np.zeros(10)
    vector[core.ALPHA] = c2_f / load["c1_f"]
    vector[core.BETA] = tank["beta"]
    vector[core.GAMMA] = tank["gamma"]
    vector[core.GP] = tank["g_p_r"] if g_p_r is None else g_p_r
    vector[core.DELTA] = shift
    vector[core.SERVO] = SERVO_SLEW * tau0 / knee
    vector[core.THRESHOLD] = shift
    vector[core.LAG] = PREFILTER_S / tau0
    vector[core.WIDTH] = SERVO_WIDTH_V / knee
    vector[core.LAG_DIODE] = load["lag_s"] / tau0
    return vector, tau0, knee, offset_a_v


def spiral(signal, interval, floor):
    """Frequency of the strongest line above floor in the spectrum of signal (Hann window)."""
    signal = np.asarray(signal, dtype=float)
    if len(signal) < 16 or not np.all(np.isfinite(signal)):
        raise ValueError("the series is too short or holds a non-finite value")
    power = np.abs(np.fft.rfft((signal - np.mean(signal)) * np.hanning(len(signal)))) ** 2
    frequency = np.fft.rfftfreq(len(signal), interval)
    above = frequency > floor
    if not np.any(above):
        raise ValueError("no line lies above the floor")
    return float(frequency[above][np.argmax(power[above])])


def outer_spiral(vector, model_curves):
    """Frequency (per tau0) of the complex pair at the positive outer equilibrium, servo left out.

    At rest d = f(x), y = x + f(x), z = -beta a(y) / gamma, and y' = 0 fixes x.
    """
    alpha, beta, gamma, gp, lag = (vector[index] for index in (core.ALPHA, core.BETA, core.GAMMA, core.GP, core.LAG_DIODE))
    grid_u, grid_f = model_curves.diode()
    grid_a, grid_b = model_curves.grids[core.OTA_A], model_curves.grids[core.OTA_B]
    values_a, values_b = model_curves.values[core.OTA_A], model_curves.values[core.OTA_B]

    def rest(x):
        y = x + np.interp(x, grid_u, grid_f)
        z = -beta * np.interp(y, grid_a, values_a) / gamma
        return y, z, x - y + np.interp(z, grid_b, values_b) - gp * np.interp(y, grid_a, values_a)

    u = grid_u[grid_u > 0.5]
    balance = rest(u)[2]
    crossings = np.flatnonzero(np.sign(balance[1:]) != np.sign(balance[:-1]))
    if len(crossings) == 0:
        raise ValueError("the model has no outer equilibrium")
    first = crossings[0]
    x = u[first] - balance[first] * (u[first + 1] - u[first]) / (balance[first + 1] - balance[first])
    y, z, _ = rest(x)

    def slope(point, grid, values):
        return float(np.interp(point, grid, np.gradient(values, grid)))

    jacobian = np.array([
        [-alpha, alpha, 0.0, -alpha],
        [1.0, -1.0 - gp * slope(y, grid_a, values_a), slope(z, grid_b, values_b), 0.0],
        [0.0, -beta * slope(y, grid_a, values_a), -gamma, 0.0],
        [slope(x, grid_u, grid_f) / lag, 0.0, 0.0, -1.0 / lag],
    ])
    values = np.linalg.eigvals(jacobian)
    if not np.max(values.imag) > 0:
        raise ValueError("the outer equilibrium has no spiral")
    return float(np.max(values.imag) / (2 * np.pi))


def settle_shunt_loss(diode_fit, tank, load, model_curves, state, step, rounds=8, length=20000.0, interval=0.1):
    """g_p R at the frequency of the model's own spiral about the outer equilibria.

    The gyrator's shunt loss grows with frequency (about -0.2 at 30 MHz and -0.5 at 100 MHz at
    tt), and the spiral sets how fast the core leaves a scroll. Each round runs the model with
    the last g_p R and takes g_p R at the strongest spectral line above half the linearized
    spiral's frequency, below which the scroll changes' harmonics lie. Returns g_p R, the spiral's
    frequency in Hz and the rounds taken, or a ValueError if the model diverges or the frequency
    does not settle.
    """
    vector, tau0, _, _ = parameters(diode_fit, tank, load)
    found = None
    for done in range(1, rounds + 1):
        floor = 0.5 * outer_spiral(vector, model_curves) / tau0
        x = core.sample(state, step, interval, int(length / interval), vector, *model_curves.arguments(), 0.0)[0][:, 0]
        if not np.all(np.isfinite(x)) or np.max(np.abs(x)) > 50:
            raise ValueError("the model diverged while its spiral was sought")
        line = spiral(x, interval * tau0, floor)
        loss = shunt_loss(tank, diode_fit["r_ohm"], tau0, line)
        if found is not None and abs(line - found) <= 0.005 * found:
            return loss, line, done
        found = line
        vector[core.GP] = loss
    raise ValueError("g_p R and the spiral's frequency do not settle")


def release_state(knee, rng):
    """Model state at the let-go: X 20 to 60 mV off MID on either side, the rest at rest."""
    offset = rng.choice((-1.0, 1.0)) * rng.uniform(0.02, 0.06)
    return np.array([offset / knee, 0.0, 0.0, 0.0, 0.0, 0.0])


def bit_threshold(comparator_v, offset_a_v, knee):
    """x at which the comparator flips: X - MID at its offset, seen from V2's hold point."""
    return (comparator_v - offset_a_v) / knee


def ones_against_offset_a(diode_fit, tank, load, model_curves, g_p_r, comparator_v, offsets_v, samples, period, h,
                          seed=7):
    """Ones fraction of short runs with ota_a's offset set to each of offsets_v, servo on."""
    rng = np.random.default_rng(seed)
    found = []
    for offset in offsets_v:
        vector, tau0, knee, _ = parameters(diode_fit, tank, load, offset, g_p_r)
        _, bits, _ = core.sample(release_state(knee, rng), h, period / tau0, samples, vector, *model_curves.arguments(),
                                 bit_threshold(comparator_v, offset, knee))
        found.append(measure.ones_fraction(bits.ravel()))
    return found
