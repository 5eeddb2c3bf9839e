"""Normalized Chua core"""

import numpy as np
from numba import njit

# state: x (small capacitor), y (V2), z (R times the inductor current), s (diode centre shift),
# w (x low-passed for the servo), all in knee voltages Vk; time in tau0 = R C2
# parameters: alpha, beta, gamma, g_p R, diode offset, servo rate, servo offset, prefilter time
# constant, half-width of the servo OTA's input curve


@njit(cache=False)
def diode(u, table_u, table_f):
    """R times the diode current out of X at u knee voltages from its centre, from a table."""
    return np.interp(u, table_u, table_f)


@njit(cache=False)
def derivatives(state, p, table_u, table_f):
    """Right-hand side of the three core equations, the centre servo and its prefilter."""
    x, y, z, s, w = state[0], state[1], state[2], state[3], state[4]
    alpha, beta, gamma, gp, delta, servo, threshold, lag, width = p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8]
    dx = alpha * (y - x - diode(x - delta - s, table_u, table_f))
    dy = x - y + z - gp * y
    dz = -beta * y - gamma * z
    ds = servo * np.tanh((w - threshold) / width)
    dw = (x - w) / lag
    return np.array((dx, dy, dz, ds, dw))


@njit(cache=False)
def step(state, h, p, table_u, table_f):
    """One fourth-order Runge-Kutta step of length h."""
    k1 = derivatives(state, p, table_u, table_f)
    k2 = derivatives(state + 0.5 * h * k1, p, table_u, table_f)
    k3 = derivatives(state + 0.5 * h * k2, p, table_u, table_f)
    k4 = derivatives(state + h * k3, p, table_u, table_f)
    return state + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)


@njit(cache=False)
def run(state, h, steps, every, p, table_u, table_f):
    """Integrate and keep x and s every `every` steps."""
    kept = steps // every
    x = np.empty(kept)
    s = np.empty(kept)
    for index in range(kept):
        for _ in range(every):
            state = step(state, h, p, table_u, table_f)
        x[index] = state[0]
        s[index] = state[3]
    return x, s, state


def tanh_diode(ga_r, outer=2.5, slope=2.0, span=8.0, points=801):
    """Tanh-shaped diode of inner slope ga_r with a positive outer slope beyond `outer`."""
    u = np.linspace(-span, span, points)
    f = ga_r * np.tanh(u) + slope * (u - np.clip(u, -outer, outer))
    return u, f
