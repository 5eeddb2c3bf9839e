"""Normalized core, its servo and the window sweep's inputs"""

import numpy as np
import pytest

from model import chua, window

# alpha, beta, gamma, g_p R, diode offset, servo rate, servo offset, prefilter, OTA half-width
BASE = [10.0, 16.0, 0.02, 0.01, 0.0, 0.0, 0.0, 28.0, 0.5]


def derivatives(state, **changes):
    names = ["alpha", "beta", "gamma", "gp", "delta", "servo", "threshold", "lag", "width"]
    values = [changes.get(name, value) for name, value in zip(names, BASE)]
    table_u, table_f = chua.tanh_diode(-1.6)
    return chua.derivatives(np.array(state, dtype=float), np.array(values), table_u, table_f)


def test_origin_is_an_equilibrium():
    assert np.allclose(derivatives([0, 0, 0, 0, 0]), 0.0)


def test_negative_slope_pushes_x_away_from_the_origin():
    # x' = alpha (y - x - Ga R tanh(x)): 10 * (-0.01 + 1.6 * tanh(0.01)) = +0.06
    assert derivatives([0.01, 0, 0, 0, 0])[0] == pytest.approx(0.06, rel=0.01)
    assert derivatives([-0.01, 0, 0, 0, 0])[0] == pytest.approx(-0.06, rel=0.01)


def test_inductor_and_losses():
    # y' = x - y + z - g_p R y, z' = -beta y - gamma z
    rates = derivatives([0, 0.1, 0.2, 0, 0], gp=0.05)
    assert rates[1] == pytest.approx(0.1 - 0.005)
    assert rates[2] == pytest.approx(-1.6 - 0.004)


def test_servo_raises_the_centre_when_x_sits_high():
    rates = derivatives([0, 0, 0, 0, 0.5], servo=1e-3)
    assert rates[3] == pytest.approx(1e-3 * np.tanh(1.0))
    assert derivatives([0, 0, 0, 0, -0.5], servo=1e-3)[3] < 0
    # the prefilter follows x with its time constant
    assert derivatives([1.0, 0, 0, 0, 0])[4] == pytest.approx(1 / 28)


def test_servo_balances_an_offset_diode():
    # a diode 0.05 Vk off tilts the core to the lower scroll; the servo brings it back
    table_u, table_f = chua.tanh_diode(-1.65)
    shares = []
    for servo in (0.0, 7e-4):
        parameters = np.array([10, 16, 0.02, 0.01, 0.05, servo, 0, 28, 0.5])
        x, shift, _ = chua.run(np.array([0.2, 0, 0, 0, 0.0]), 0.01, 300000, 10, parameters, table_u, table_f)
        shares.append(np.mean(x[5000:] > 0))
    assert shares[0] < 0.35
    assert shares[1] == pytest.approx(0.5, abs=0.07)


def write_diode_run(folder, ga_r=-1.6, knee=0.14, r_ohm=5000.0):
    folder.mkdir()
    offset = np.linspace(-0.5, 0.5, 201)
    current = -(ga_r * knee * np.tanh(offset / knee)) / r_ohm
    sweep = offset + 0.9
    np.savetxt(folder / "diode_iv.txt", np.column_stack([sweep, current, sweep, offset]))
    (folder / "run.log").write_text(f"r_ohm = {r_ohm}\nga_r = {ga_r}\n")


def test_diode_table_known_knee(tmp_path):
    write_diode_run(tmp_path / "run")
    table_u, table_f, knee, ga_r = window.diode_table(tmp_path / "run")
    assert knee == pytest.approx(0.14, rel=0.02)
    assert ga_r == -1.6
    # the inner slope of the normalized curve is Ga R, negative
    slope = np.interp(0.05, table_u, table_f) / 0.05
    assert slope == pytest.approx(-1.6, rel=0.02)


def test_diode_table_missing_figure_fails(tmp_path):
    write_diode_run(tmp_path / "run")
    (tmp_path / "run" / "run.log").write_text("ga_r = -1.6\n")
    with pytest.raises(SystemExit):
        window.diode_table(tmp_path / "run")


def test_gyrator_losses_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        window.gyrator_losses(tmp_path / "absent")


def test_band_edges_and_margin_of_a_known_run():
    betas = np.arange(10.0, 20.01, 1.0)
    spreads = [0, 0, 0.5, 0.6, 0.7, 0.8, 0.9, 0, 0, 0, 0]
    low, high, margin = window.band(betas, spreads, 14.0)
    # chaotic from 12 to 16, edges halfway to 11 and 17
    assert (low, high) == (11.5, 16.5)
    assert margin == pytest.approx(2.5 / 14.0)


def test_band_margin_takes_the_nearer_edge_either_way():
    betas = np.arange(10.0, 20.01, 1.0)
    spreads = [0, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0, 0, 0]
    assert window.band(betas, spreads, 12.0)[2] == pytest.approx(1.5 / 12.0)
    assert window.band(betas, spreads, 17.0)[2] == pytest.approx(0.5 / 17.0)


def test_band_outside_every_run_is_negative():
    betas = np.arange(10.0, 20.01, 1.0)
    spreads = [0, 0, 0, 0, 0, 0, 0, 0.5, 0.5, 0, 0]
    # nearest chaotic beta is 17, its edge 16.5, two and a half below it at 14
    assert window.band(betas, spreads, 14.0)[2] == pytest.approx(-2.5 / 14.0)
    assert window.band(betas, [0.0] * 11, 14.0)[2] == -np.inf


@pytest.mark.parametrize("betas, spreads, beta", [
    ([10.0, 11.0], [0.5], 10.5),
    ([11.0, 10.0], [0.5, 0.5], 10.5),
    ([10.0, 11.0], [0.5, 0.5], 30.0),
])
def test_band_bad_input_fails(betas, spreads, beta):
    with pytest.raises(ValueError):
        window.band(betas, spreads, beta)


def test_window_from_the_orbit_start_tells_periodic_from_chaotic():
    # with a passive inductor the large orbit coexists with the double scroll: a start on the
    # orbit stays periodic where the release reaches the double scroll
    table_u, table_f = chua.tanh_diode(-1.6, slope=1.0)
    orbit = window.orbit_state(0.037, table_u, table_f, lag=0.036)
    periodic = window.judge(13.6, 15.0, 0.037, 0.0, table_u, table_f, lag=0.036, start=orbit)
    assert periodic[1] < 0.1 and periodic[2] > 3.0
    assert window.judge(13.6, 15.0, 0.037, 0.0, table_u, table_f, lag=0.036)[1] > 0.3
    assert window.chaotic(13.6, 15.0, 0.037, 0.0, table_u, table_f, lag=0.036) > 0.3


def test_window_orbit_seed_without_an_orbit_fails(monkeypatch):
    table_u, table_f = chua.tanh_diode(-1.6, slope=1.0)
    monkeypatch.setattr(window, "ORBIT_SEED", (8.0, 20.0, 0.0))
    with pytest.raises(SystemExit):
        window.orbit_state(0.037, table_u, table_f, lag=0.036)


def test_orbit_coexists_is_undecided_without_an_orbit_at_the_seed(monkeypatch):
    table_u, table_f = chua.tanh_diode(-1.6, slope=1.0)
    monkeypatch.setattr(window, "ORBIT_SEED", (8.0, 20.0, 0.0))
    assert window.orbit_coexists(13.6, 15.0, 0.037, 0.0, table_u, table_f, 0.036, 0.14, "tt") is None


def test_orbit_coexists_where_the_orbit_start_stays_periodic():
    table_u, table_f = chua.tanh_diode(-1.6, slope=1.0)
    assert window.orbit_coexists(13.6, 15.0, 0.037, 0.0, table_u, table_f, 0.036, 0.14, "tt") is True


def test_x_load_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("diode_lag_ns = 1.1\n")
    with pytest.raises(SystemExit):
        window.x_load(tmp_path)
