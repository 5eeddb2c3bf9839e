"""Model parameters from the block runs"""

from pathlib import Path

import numpy as np
import pytest

from model import core, fit

CASES = Path(__file__).parent / "cases"


def small_table():
    table = np.loadtxt(CASES / "diode_iv_small.csv", delimiter=",")
    return table[:, 0], table[:, 1]


def test_ga_r_of_the_typed_table():
    offset, current = small_table()
    ga_r, centre = fit.centre_slope(offset, current, 5000.0)
    assert ga_r == pytest.approx(-1.6, rel=1e-6)
    assert centre == pytest.approx(0.0, abs=1e-9)


def test_ga_r_scales_with_r_and_follows_a_shifted_centre():
    offset, current = small_table()
    ga_r, centre = fit.centre_slope(offset + 0.005, current, 2500.0)
    assert ga_r == pytest.approx(-0.8, rel=1e-6)
    assert centre == pytest.approx(0.005, abs=1e-9)


def test_ga_r_does_not_depend_on_the_sweep_direction():
    offset, current = small_table()
    assert fit.centre_slope(offset[::-1], current[::-1], 5000.0)[0] == pytest.approx(-1.6, rel=1e-6)


def test_a_positive_resistor_gives_a_positive_slope():
    offset = np.linspace(-0.2, 0.2, 21)
    assert fit.centre_slope(offset, -offset / 1000.0, 5000.0)[0] == pytest.approx(5.0)


@pytest.mark.parametrize("offset, current, r_ohm", [
    ([], [], 5000.0),
    ([0.0, 0.1, 0.2], [1e-6, 2e-6, 3e-6], 5000.0),
    ([0.0, 0.1, np.nan], [-1e-6, 1e-6, 2e-6], 5000.0),
    ([0.0, 0.1], [-1e-6, 1e-6, 2e-6], 5000.0),
    ([-0.1, 0.0, 0.1], [-1e-6, 0.0, 1e-6], 0.0),
])
def test_ga_r_rejects_bad_tables(offset, current, r_ohm):
    with pytest.raises(ValueError):
        fit.centre_slope(offset, current, r_ohm)


def test_c1_size_is_read_from_the_core(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "core.spice").write_text("xc1 X VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=7 mf=1\n"
                                      "xc2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1\n")
    assert fit.c1_size(tmp_path) == (8.5, 7.0)


def test_c1_size_without_c1_fails(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "core.spice").write_text("xc2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1\n")
    with pytest.raises(ValueError):
        fit.c1_size(tmp_path)


def load_admittance(g0, lag, capacitance):
    frequency = np.logspace(6, np.log10(2e8), 24)
    omega = 2 * np.pi * frequency
    return frequency, g0 / (1 + 1j * omega * lag) + 1j * omega * capacitance


@pytest.mark.parametrize("g0, lag, capacitance", [(-320e-6, 1.1e-9, 0.25e-12), (-160e-6, 2.2e-9, 0.5e-12)])
def test_x_load_recovers_a_lagging_diode_and_its_capacitance(g0, lag, capacitance):
    found_g0, found_lag, found_c, residual = fit.x_load(*load_admittance(g0, lag, capacitance))
    assert found_g0 == pytest.approx(g0, rel=0.01)
    assert found_lag == pytest.approx(lag, rel=0.01)
    assert found_c == pytest.approx(capacitance, rel=0.01)
    assert residual < 1e-3


def test_x_load_tells_the_lag_from_a_larger_capacitor():
    # the lag's share of the capacitance, |g0| t_d, fades above 1 / t_d; a capacitor's does not
    lagging = fit.x_load(*load_admittance(-320e-6, 1e-9, 0.2e-12))
    plain = fit.x_load(*load_admittance(-320e-6, 0.0, 0.2e-12 + 320e-6 * 1e-9))
    assert lagging[1] == pytest.approx(1e-9, rel=0.01)
    assert plain[1] == pytest.approx(0.0, abs=2e-12)


@pytest.mark.parametrize("frequency, value", [
    ([1e6, 2e6, 3e6], [1j, 2j, 3j]),
    ([1e6, 2e6, 3e6, 4e6], [1j, 2j, np.nan, 4j]),
    ([0.0, 2e6, 3e6, 4e6], [1j, 2j, 3j, 4j]),
    ([1e6, 2e6, 3e6, 4e6], [1j, 2j, 3j]),
])
def test_x_load_rejects_bad_tables(frequency, value):
    with pytest.raises(ValueError):
        fit.x_load(frequency, value)


def test_admittance_reads_a_wrdata_file(tmp_path):
    frequency = np.array([1e6, 2e6, 4e6])
    rows = np.column_stack([frequency, [1.0, 2.0, 3.0], frequency, [-1.0, -2.0, -3.0]])
    np.savetxt(tmp_path / "y.txt", rows)
    found_frequency, value = fit.admittance(tmp_path / "y.txt")
    assert np.allclose(found_frequency, frequency)
    assert np.allclose(value, [1 - 1j, 2 - 2j, 3 - 3j])


def test_admittance_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "y.txt").write_text("1e6 1.0 1e6\n2e6 2.0 2e6 oops\n")
    with pytest.raises(SystemExit):
        fit.admittance(tmp_path / "y.txt")


def tank_of(r_ohm=5000.0, c2=3.2e-12, inductance=4.7e-6, series=10.0, shunt=None):
    """Gyrator figures and the admittance of L with a series loss and a shunt conductance."""
    frequency = np.logspace(6, 8, 81)
    omega = 2 * np.pi * frequency
    shunt = shunt or (lambda f: -0.2 / r_ohm * np.ones_like(f))
    value = 1 / (series + 1j * omega * inductance) + shunt(frequency)
    return {"frequency": frequency, "admittance": value, "beta": r_ohm ** 2 * c2 / inductance,
            "gamma": series * r_ohm * c2 / inductance}


def test_shunt_loss_removes_the_series_loss():
    r_ohm, c2 = 5000.0, 3.2e-12
    assert fit.shunt_loss(tank_of(), r_ohm, r_ohm * c2, 30e6) == pytest.approx(-0.2, abs=0.002)


def test_shunt_loss_follows_its_frequency():
    r_ohm, c2 = 5000.0, 3.2e-12
    tank = tank_of(shunt=lambda f: -0.5 / r_ohm * f / 1e8)
    low = fit.shunt_loss(tank, r_ohm, r_ohm * c2, 30e6)
    high = fit.shunt_loss(tank, r_ohm, r_ohm * c2, 60e6)
    assert low == pytest.approx(-0.15, abs=0.003)
    assert high == pytest.approx(-0.30, abs=0.003)


def test_shunt_loss_outside_the_table_fails():
    with pytest.raises(SystemExit):
        fit.shunt_loss(tank_of(), 5000.0, 16e-9, 300e6)


def test_spiral_finds_the_line_above_the_floor():
    time = np.arange(20000) * 1e-9
    signal = 2.0 * np.sin(2 * np.pi * 5e6 * time) + 0.5 * np.sin(2 * np.pi * 35e6 * time)
    assert fit.spiral(signal, 1e-9, 15e6) == pytest.approx(35e6, rel=0.01)
    assert fit.spiral(signal, 1e-9, 1e6) == pytest.approx(5e6, rel=0.01)


def test_spiral_with_nothing_above_the_floor_fails():
    with pytest.raises(ValueError):
        fit.spiral(np.sin(np.arange(1000) * 0.1), 1e-9, 600e6)


def ramp_run(offset, vdd=1.8):
    """Ideal comparator: RAW holds the sign of diff - offset taken at the last clock edge."""
    time = np.arange(0, 18e-6, 1e-9)
    clock = np.where((time - 100e-9) % 500e-9 < 250e-9, vdd, 0.0) * (time >= 100e-9)
    difference = np.interp(time, [0, 1.1e-6, 9.1e-6, 9.6e-6, 17.6e-6, 18e-6], [-0.016, -0.016, 0.016, 0.016, -0.016, -0.016])
    raw = np.zeros_like(time)
    level = 0.0
    for index in range(1, len(time)):
        if clock[index] > vdd / 2 >= clock[index - 1]:
            level = vdd if difference[index] > offset else 0.0
        raw[index] = level
    return {"time": time, "raw": raw, "ck": clock, "diff": difference}


@pytest.mark.parametrize("offset", [-0.005, 0.0032])
def test_comparator_offset_from_the_ramps(offset):
    # 2 mV between decisions, so the midpoints lie within 1 mV
    found = fit.comparator_offset(ramp_run(offset), 1.8, ((1.1e-6, 9.1e-6), (9.6e-6, 17.6e-6)))
    assert found == pytest.approx(offset, abs=1.1e-3)


def test_comparator_offset_beyond_the_ramp_fails():
    with pytest.raises(SystemExit):
        fit.comparator_offset(ramp_run(0.03), 1.8, ((1.1e-6, 9.1e-6), (9.6e-6, 17.6e-6)))


def test_bit_threshold_sees_mid_from_the_hold_point():
    # X - MID at +3 mV with V2 held 1 mV above MID is 2 mV above the hold point
    assert fit.bit_threshold(0.003, 0.001, 0.1) == pytest.approx(0.02)


def write_sweep(path, voltage, current):
    np.savetxt(path, np.column_stack([voltage, current]))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_transfer_has_unit_slope_at_its_zero_whatever_the_current_sign(tmp_path, sign):
    voltage = np.linspace(-0.5, 0.5, 501)
    current = sign * 25e-6 * np.tanh((voltage - 0.004) / 0.137)
    write_sweep(tmp_path / "ota.txt", voltage, current)
    u, f, gm = fit.transfer(tmp_path / "ota.txt", 6, 0.1)
    assert gm == pytest.approx(6 * 25e-6 / 0.137, rel=0.01)
    assert np.interp(0.0, u, f) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(0.04, u, np.gradient(f, u)) == pytest.approx(1.0, rel=0.01)
    # far out the curve saturates at the tail current over gm
    assert f[-1] == pytest.approx(0.137 / 0.1 * np.tanh(0.496 / 0.137), rel=0.01)


def test_transfer_with_two_zero_crossings_fails(tmp_path):
    voltage = np.linspace(-0.5, 0.5, 501)
    write_sweep(tmp_path / "ota.txt", voltage, np.sin(8 * voltage) * 1e-6)
    with pytest.raises(SystemExit):
        fit.transfer(tmp_path / "ota.txt", 1, 0.1)


def test_transfer_of_a_missing_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        fit.transfer(tmp_path / "ota.txt", 1, 0.1)


def test_gyrator_cells_counts_ota_a_and_ota_b(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    lines = ["xa VDDA VSS PD PDB VBN V2 MIDG Y ota", "xcl YC VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 mf=1"]
    lines += [f"xb{index} VDDA VSS PD PDB VBN MIDG Y V2 ota" for index in range(5)]
    (spice / "gyrator.spice").write_text("\n".join(lines) + "\n")
    assert fit.gyrator_cells(tmp_path) == (1, 5)


@pytest.mark.parametrize("line", [
    "xb1 VDDA VSS PD PDB VBN MIDG Y V2 ota",
    "xa VDDA VSS PD PDB VBN V2 MIDG Y ota",
])
def test_gyrator_cells_without_ota_a_or_ota_b_fails(tmp_path, line):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "gyrator.spice").write_text(line + "\n")
    with pytest.raises(ValueError):
        fit.gyrator_cells(tmp_path)


def chua_curves(inner=-1.6, outer=-0.4):
    """Piecewise-linear diode, slope inner within 1 Vk and outer beyond, and ideal OTAs."""
    u = np.linspace(-8, 8, 1601)
    f = outer * u + (inner - outer) * np.clip(u, -1, 1)
    return core.Curves((u, f), core.linear(), core.linear())


def test_outer_spiral_is_the_outer_region_pair():
    alpha, beta, gamma, gp, lag = 10.0, 16.0, 0.02, 0.01, 0.07
    vector = np.array([alpha, beta, gamma, gp, 0, 0, 0, 28, 0.5, lag])
    jacobian = np.array([[-alpha, alpha, 0, -alpha], [1, -1 - gp, 1, 0], [0, -beta, -gamma, 0],
                         [-0.4 / lag, 0, 0, -1 / lag]])
    expected = np.max(np.linalg.eigvals(jacobian).imag) / (2 * np.pi)
    assert fit.outer_spiral(vector, chua_curves()) == pytest.approx(expected, rel=1e-3)


def test_outer_spiral_slows_with_a_larger_tank():
    fast = np.array([10.0, 16.0, 0.02, 0.01, 0, 0, 0, 28, 0.5, 0.07])
    slow = fast.copy()
    slow[1] = 4.0
    assert fit.outer_spiral(slow, chua_curves()) < 0.7 * fit.outer_spiral(fast, chua_curves())


def test_outer_spiral_without_outer_equilibrium_fails():
    vector = np.array([10.0, 16.0, 0.02, 0.01, 0, 0, 0, 28, 0.5, 0.07])
    with pytest.raises(ValueError):
        fit.outer_spiral(vector, chua_curves(inner=0.5, outer=0.5))


def gyrator_run(tmp_path, c2_drawn=(40, 40), r_bench=5000.0):
    """A gyrator run of L 4.7 uH, rs 10 Ohm and a 3.2 pF copy of C2 at 40 x 40 um."""
    inductance, series, c2 = 4.7e-6, 10.0, 3.2e-12
    folder = tmp_path / "gyrator"
    folder.mkdir()
    figures = {"beta": r_bench ** 2 * c2 / inductance, "gamma": series * r_bench * c2 / inductance, "g_p_r": -0.2,
               "l_uh": 4.7, "c2_pf": 3.2, "v2_offset_mv": 1.5}
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    frequency = np.logspace(6, 8, 9)
    value = 1 / (series + 2j * np.pi * frequency * inductance)
    np.savetxt(folder / "gyrator_y.txt", np.column_stack([frequency, value.real, frequency, value.imag]))
    for name, text in (("spice/core.spice", f"xc2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w={c2_drawn[0]} l={c2_drawn[1]} mf=1\n"),
                       ("benches/gyrator.sp", "xc2 c2top 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1\n")):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(text)
    return folder


def test_gyrator_takes_c2_as_drawn_and_nrcore_r(tmp_path):
    folder = gyrator_run(tmp_path, c2_drawn=(40, 48))
    tank = fit.gyrator(folder, tmp_path, 6000.0)
    assert tank["c2_f"] == pytest.approx(3.2e-12 * 1.2)
    assert tank["series_ohm"] == pytest.approx(10.0)
    assert tank["beta"] == pytest.approx(6000.0 ** 2 * 3.84e-12 / 4.7e-6)
    assert tank["gamma"] == pytest.approx(10.0 * 6000.0 * 3.84e-12 / 4.7e-6)
    assert tank["g_p_r"] == pytest.approx(-0.2 * 6000.0 / 5000.0)


def test_gyrator_without_its_admittance_table_fails(tmp_path):
    folder = gyrator_run(tmp_path)
    (folder / "gyrator_y.txt").unlink()
    with pytest.raises(SystemExit):
        fit.gyrator(folder, tmp_path, 5000.0)
