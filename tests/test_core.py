"""Fitted model of the core"""

import numpy as np
import pytest

from model import chua, core

# alpha, beta, gamma, g_p R, diode offset, servo rate, servo offset, prefilter, width, diode lag
BASE = [10.0, 16.0, 0.02, 0.01, 0.0, 0.0, 0.0, 28.0, 0.5, 0.07]


def vector(**changes):
    names = ["alpha", "beta", "gamma", "gp", "delta", "servo", "threshold", "lag", "width", "lag_diode"]
    return np.array([changes.get(name, value) for name, value in zip(names, BASE)])


def curves(ga_r=-1.6, ota_a=None, ota_b=None):
    return core.Curves(chua.tanh_diode(ga_r), ota_a or core.linear(), ota_b or core.linear())


def state_after(start, length, parameters, h=0.01, model_curves=None):
    model_curves = model_curves or curves()
    _, _, last = core.sample(np.array(start, dtype=float), h, length, 1, parameters, *model_curves.arguments(), 0.0)
    return last[:, 0]


def rates(x, y, z, d, parameters, model_curves=None):
    model_curves = model_curves or curves()
    return core.derivatives(x, y, z, d, 0.0, parameters, 1 / parameters[core.LAG_DIODE], *model_curves.arguments())


def test_rates_of_the_core_equations():
    # x' = alpha (y - x - d), y' = x - y + z - g_p R y, z' = -beta y - gamma z, drive f(x) / t_d
    found = rates(0.1, 0.2, 0.3, 0.05, vector(gp=0.05))
    assert found[0] == pytest.approx(10 * (0.2 - 0.1 - 0.05))
    assert found[1] == pytest.approx(0.1 - 0.2 + 0.3 - 0.01)
    assert found[2] == pytest.approx(-16 * 0.2 - 0.02 * 0.3)
    assert found[3] == pytest.approx(-1.6 * np.tanh(0.1) / 0.07, rel=1e-3)


def test_saturating_otas_limit_the_inductor_and_the_shunt_loss():
    # a(y) = 0.5 tanh(2 y) and b(z) = tanh(z): at y = 1 and z = 2 each gives less than y or z
    u = np.linspace(-5, 5, 2001)
    model_curves = curves(ota_a=(u, 0.5 * np.tanh(2 * u)), ota_b=(u, np.tanh(u)))
    found = rates(0.0, 1.0, 2.0, 0.0, vector(gp=0.1), model_curves)
    a, b = 0.5 * np.tanh(2.0), np.tanh(2.0)
    assert found[1] == pytest.approx(-1.0 + b - 0.1 * a, abs=1e-4)
    assert found[2] == pytest.approx(-16 * a - 0.02 * 2.0, abs=1e-3)


def test_diode_current_follows_its_drive_with_its_lag():
    # with alpha 0, x stays put and d relaxes to f(x) as exp(-t / t_d)
    last = state_after([0.5, 0, 0, 0, 0, 0], 0.07, vector(alpha=0.0, beta=0.0, gamma=0.0, gp=0.0))
    assert last[3] == pytest.approx(-1.6 * np.tanh(0.5) * (1 - np.exp(-1)), rel=2e-3)


def test_diode_lag_holds_for_a_step_as_long_as_the_lag():
    # Lawson's method keeps the decay exact; the drive's error grows with h / t_d (0.05% at 1.1)
    last = state_after([0.5, 0, 0, 0, 0, 0], 0.56, vector(alpha=0.0, beta=0.0, gamma=0.0, gp=0.0), h=0.08)
    assert last[3] == pytest.approx(-1.6 * np.tanh(0.5) * (1 - np.exp(-8.0)), rel=1e-3)


def test_tank_rings_at_its_own_frequency():
    # with x held at 0, y and z form the lossy tank; compare with the matrix exponential
    matrix = np.array([[-1.0 - 0.01, 1.0], [-16.0, -0.02]])
    values, vectors = np.linalg.eig(matrix)
    exact = (vectors @ np.diag(np.exp(values * 5.0)) @ np.linalg.inv(vectors) @ np.array([0.1, 0.0])).real
    last = state_after([0, 0.1, 0, 0, 0, 0], 5.0, vector(alpha=0.0))
    assert last[1] == pytest.approx(exact[0], abs=1e-6)
    assert last[2] == pytest.approx(exact[1], abs=1e-6)


def test_servo_raises_the_centre_when_x_sits_high():
    high = state_after([0, 0, 0, 0, 0, 0.5], 1.0, vector(alpha=0.0, servo=1e-3))
    low = state_after([0, 0, 0, 0, 0, -0.5], 1.0, vector(alpha=0.0, servo=1e-3))
    assert high[4] == pytest.approx(1e-3 * np.tanh(1.0), rel=0.01)
    assert low[4] == pytest.approx(-1e-3 * np.tanh(1.0), rel=0.01)


def test_samples_follow_the_threshold_in_every_lane():
    # with alpha 0, x holds its start at every sample
    starts = np.zeros((6, 2))
    starts[0] = [0.3, -0.3]
    x, bits, _ = core.sample(starts, 0.03, 0.1, 4, vector(alpha=0.0), *curves().arguments(), 0.2)
    assert np.allclose(x[:, 0], 0.3) and np.allclose(x[:, 1], -0.3)
    assert bits[:, 0].tolist() == [1, 1, 1, 1]
    assert bits[:, 1].tolist() == [0, 0, 0, 0]


def test_lanes_run_as_single_states_do():
    parameters = vector(lag_diode=0.02)
    starts = np.zeros((6, 2))
    starts[0] = [0.2, -0.1]
    together, _, _ = core.sample(starts, 0.01, 0.5, 50, parameters, *curves(-1.65).arguments(), 0.0)
    alone, _, _ = core.sample(starts[:, 1].copy(), 0.01, 0.5, 50, parameters, *curves(-1.65).arguments(), 0.0)
    assert np.allclose(together[:, 1], alone[:, 0])


def test_core_double_scroll_visits_both_sides():
    parameters = vector(lag_diode=0.02)
    x, _, _ = core.sample(np.array([0.2, 0, 0, 0, 0, 0]), 0.01, 0.5, 4000, parameters, *curves(-1.65).arguments(), 0.0)
    assert np.all(np.isfinite(x))
    assert 0.2 < np.mean(x[1000:] > 0) < 0.8


def test_curves_are_evenly_spaced_and_held_at_their_ends():
    model_curves = core.Curves(([0.0, 1.0, 3.0], [0.0, 2.0, 6.0]), core.linear(), core.linear(), points=7)
    starts, inverses, values = model_curves.arguments()
    assert np.allclose(np.diff(model_curves.grids[core.DIODE]), 0.5)
    assert core.lookup(2.0, core.DIODE, starts, inverses, values) == pytest.approx(4.0)
    assert core.lookup(-5.0, core.DIODE, starts, inverses, values) == pytest.approx(0.0)
    assert core.lookup(9.0, core.DIODE, starts, inverses, values) == pytest.approx(6.0)
    assert core.lookup(-0.25, core.OTA_A, starts, inverses, values) == pytest.approx(-0.25)


@pytest.mark.parametrize("u, f", [([0.0, 1.0, 0.5], [0, 1, 2]), ([0.0, 1.0], [0, 1, 2]), ([1.0], [1.0]),
                                  ([0.0, 1.0], [0.0, np.nan])])
def test_curves_reject_bad_input(u, f):
    with pytest.raises(ValueError):
        core.Curves((u, f), core.linear(), core.linear())
