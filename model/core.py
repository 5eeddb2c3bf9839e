"""Fitted model of the core"""

import numpy as np
from numba import njit

# state: x (X), y (V2), z (Y as R gm_b (Y - MID)), d (R times the diode current), s (diode centre
# shift by the servo), w (x low-passed for the servo); voltages in knee voltages Vk, time in
# tau0 = R C2
#
#   x' = alpha (y - x - d)
#   y' = x - y + b(z) - g_p R a(y)
#   z' = -beta a(y) - gamma z
#   d' = (f(x - delta - s) - d) / t_d
#   s' = servo tanh((w - threshold) / width)
#   w' = (x - w) / lag
#
# f is the diode's measured I-V and t_d its lag, which at the centre adds as much admittance at X
# as C1 itself. a and b are the transfer curves of ota_a and ota_b with unit slope at their zero,
# so that for small swings the gyrator is the inductor of the plain equations. The shunt loss
# follows ota_a's output, as the current through Rz and the mirrors' lag both do.

ALPHA, BETA, GAMMA, GP, DELTA, SERVO, THRESHOLD, LAG, WIDTH, LAG_DIODE = range(10)
DIODE, OTA_A, OTA_B = range(3)


@njit(inline="always", fastmath=True, error_model="numpy")
def lookup(u, curve, starts, inverses, curves):
    """Linear interpolation in one of the evenly spaced curves, held at its ends."""
    last = curves.shape[1] - 1
    position = min(max((u - starts[curve]) * inverses[curve], 0.0), last - 1e-9)
    low = int(position)
    return curves[curve, low] + (position - low) * (curves[curve, low + 1] - curves[curve, low])


@njit(inline="always", fastmath=True, error_model="numpy")
def derivatives(x, y, z, d, shift, p, rate_d, starts, inverses, curves):
    """Rates of x, y and z, and the diode's drive f / t_d without its decay -d / t_d.

    rate_d is 1 / t_d.
    """
    a = lookup(y, OTA_A, starts, inverses, curves)
    dx = p[ALPHA] * (y - x - d)
    dy = x - y + lookup(z, OTA_B, starts, inverses, curves) - p[GP] * a
    dz = -p[BETA] * a - p[GAMMA] * z
    dd = lookup(x - shift, DIODE, starts, inverses, curves) * rate_d
    return dx, dy, dz, dd


@njit(inline="always", fastmath=True, error_model="numpy")
def step(state, rates, h, half, p, starts, inverses, curves):
    """One step of length h for every lane (column) of state, in place; rates is scratch.

    x, y, z and d take a fourth-order Runge-Kutta step in which the diode's decay is integrated
    exactly (Lawson's method), because t_d is shorter than the step that x needs. The servo and its
    prefilter, some ten thousand times slower, take an Euler step. half is exp(-h / (2 t_d)).
    Each stage runs over all lanes before the next starts, so that the processor overlaps the
    lanes' lookups.
    """
    lanes = state.shape[1]
    full = half * half
    rate_d = 1.0 / p[LAG_DIODE]
    g = h / 6.0

    # stages
    for lane in range(lanes):
        x, y, z, d, shift = state[0, lane], state[1, lane], state[2, lane], state[3, lane], p[DELTA] + state[4, lane]
        rates[0, 0, lane], rates[0, 1, lane], rates[0, 2, lane], rates[0, 3, lane] = derivatives(
            x, y, z, d, shift, p, rate_d, starts, inverses, curves)
    for lane in range(lanes):
        x, y, z, d, shift = state[0, lane], state[1, lane], state[2, lane], state[3, lane], p[DELTA] + state[4, lane]
        rates[1, 0, lane], rates[1, 1, lane], rates[1, 2, lane], rates[1, 3, lane] = derivatives(
            x + 0.5 * h * rates[0, 0, lane], y + 0.5 * h * rates[0, 1, lane], z + 0.5 * h * rates[0, 2, lane],
            half * (d + 0.5 * h * rates[0, 3, lane]), shift, p, rate_d, starts, inverses, curves)
    for lane in range(lanes):
        x, y, z, d, shift = state[0, lane], state[1, lane], state[2, lane], state[3, lane], p[DELTA] + state[4, lane]
        rates[2, 0, lane], rates[2, 1, lane], rates[2, 2, lane], rates[2, 3, lane] = derivatives(
            x + 0.5 * h * rates[1, 0, lane], y + 0.5 * h * rates[1, 1, lane], z + 0.5 * h * rates[1, 2, lane],
            half * d + 0.5 * h * rates[1, 3, lane], shift, p, rate_d, starts, inverses, curves)
    for lane in range(lanes):
        x, y, z, d, shift = state[0, lane], state[1, lane], state[2, lane], state[3, lane], p[DELTA] + state[4, lane]
        rates[3, 0, lane], rates[3, 1, lane], rates[3, 2, lane], rates[3, 3, lane] = derivatives(
            x + h * rates[2, 0, lane], y + h * rates[2, 1, lane], z + h * rates[2, 2, lane],
            full * d + h * half * rates[2, 3, lane], shift, p, rate_d, starts, inverses, curves)

    # combine
    for lane in range(lanes):
        x, w = state[0, lane], state[5, lane]
        for index in range(3):
            state[index, lane] += g * (rates[0, index, lane] + 2.0 * (rates[1, index, lane] + rates[2, index, lane])
                                       + rates[3, index, lane])
        state[3, lane] = full * state[3, lane] + g * (full * rates[0, 3, lane]
                                                      + 2.0 * half * (rates[1, 3, lane] + rates[2, 3, lane])
                                                      + rates[3, 3, lane])

        # tanh from one exponential, since libm's tanh took longer than the rest of the step
        state[4, lane] += h * p[SERVO] * (1.0 - 2.0 / (np.exp(2.0 * (w - p[THRESHOLD]) / p[WIDTH]) + 1.0))
        state[5, lane] += h * (x - w) / p[LAG]


@njit(fastmath=True, error_model="numpy")
def sample(state, h, period, count, p, starts, inverses, curves, threshold):
    """x of every lane at count instants period apart, the bits x > threshold there, and the
    last state. state holds one lane a column (a single state is one lane).

    The step is shortened to a whole number of steps a period, at most h.
    """
    state = state.reshape(6, -1).copy()
    lanes = state.shape[1]
    steps = max(int(np.ceil(period / h - 1e-9)), 1)
    length = period / steps
    half = np.exp(-0.5 * length / p[LAG_DIODE])
    rates = np.empty((4, 4, lanes))
    x = np.empty((count, lanes))
    bits = np.empty((count, lanes), dtype=np.uint8)
    for index in range(count):
        for _ in range(steps):
            step(state, rates, length, half, p, starts, inverses, curves)
        for lane in range(lanes):
            x[index, lane] = state[0, lane]
            bits[index, lane] = state[0, lane] > threshold
    return x, bits, state


class Curves:
    """The diode, ota_a and ota_b curves, evenly spaced, as the integrator takes them."""

    def __init__(self, diode, ota_a, ota_b, points=801):
        self.starts = np.empty(3)
        self.inverses = np.empty(3)
        self.values = np.empty((3, points))
        self.grids = []
        for index, (u, f) in enumerate((diode, ota_a, ota_b)):
            u, f = np.asarray(u, dtype=float), np.asarray(f, dtype=float)
            if len(u) != len(f) or len(u) < 2 or np.any(np.diff(u) <= 0) or not np.all(np.isfinite(f)):
                raise ValueError("a curve needs rising u and as many finite f values")
            even = np.linspace(u[0], u[-1], points)
            self.grids.append(even)
            self.values[index] = np.interp(even, u, f)
            self.starts[index] = even[0]
            self.inverses[index] = 1.0 / (even[1] - even[0])

    def arguments(self):
        return self.starts, self.inverses, self.values

    def diode(self):
        return self.grids[DIODE], self.values[DIODE]


def linear(span=100.0):
    """A unit-slope curve, for an ideal transconductor."""
    return np.array([-span, span]), np.array([-span, span])
