"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from model import measure

MID = 0.9


def sine(periods=10, frequency=1e6, amplitude=0.3, points=200):
    """A sine around MID: every half period leaves the band on the other side."""
    time = np.linspace(0, periods / frequency, periods * points + 1)
    return time, MID + amplitude * np.sin(2 * np.pi * frequency * time)


def test_sine_changes_scroll_every_half_period():
    time, x = sine()
    exits = measure.band_exits(time, x, np.full_like(time, MID), 0.15)
    assert [side for _, side in exits[:3]] == [1, -1, 1]
    assert len(exits) == 20
    changes = measure.scroll_changes(exits)
    assert len(changes) == 19
    # the first exit is where sin reaches one half, at 1/12 of the period
    assert exits[0][0] == pytest.approx(1e-6 / 12, rel=1e-2)


def test_inverted_sine_starts_below():
    time, x = sine()
    exits = measure.band_exits(time, 2 * MID - x, np.full_like(time, MID), 0.15)
    assert exits[0][1] == -1


def test_same_side_returns_are_not_changes():
    # up, back inside, up again, then down: one change only
    time = np.arange(8.0)
    x = MID + np.array([0, 0.3, 0, 0.3, 0, -0.3, 0, 0])
    exits = measure.band_exits(time, x, np.full_like(time, MID), 0.15)
    assert [side for _, side in exits] == [1, 1, -1]
    assert len(measure.scroll_changes(exits)) == 1


def test_band_edge_is_half_band_not_full():
    time, x = sine(amplitude=0.2)
    mid = np.full_like(time, MID)
    assert len(measure.band_exits(time, x, mid, 0.15)) == 20
    assert len(measure.band_exits(time, x, mid, 0.25)) == 0


def test_start_drops_early_exits():
    time, x = sine()
    exits = measure.band_exits(time, x, np.full_like(time, MID), 0.15, start=5e-6)
    assert len(exits) == 10
    assert exits[0][0] > 5e-6


def test_dwell_cv_known_spread():
    # dwell times alternate 1 and 2: mean 1.5, deviation 0.5
    changes = np.cumsum([0] + [1, 2] * 10)
    assert measure.dwell_cv(changes) == pytest.approx(1 / 3)


def test_dwell_cv_periodic_is_zero():
    assert measure.dwell_cv(np.arange(40.0)) == pytest.approx(0.0)


def test_dwell_cv_needs_sixteen_changes():
    changes = np.cumsum([0] + [1, 3] * 7)
    assert len(changes) == 15
    assert measure.dwell_cv(changes) == 0.0
    assert measure.dwell_cv(np.append(changes, changes[-1] + 1)) > 0.3


def test_ones_fraction():
    assert measure.ones_fraction([1, 0, 0, 0]) == 0.25
    assert measure.ones_fraction([1, 1, 1, 0]) == 0.75


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0.5, 1]])
def test_ones_fraction_rejects_garbled(bits):
    with pytest.raises(ValueError):
        measure.ones_fraction(bits)


def test_sample_bits_reads_before_rising_edge():
    time = np.arange(0, 40.0)
    clock = np.where((time // 5) % 2 == 1, 1.8, 0.0)
    # RAW is high during the first and third periods only
    raw = np.where((time < 10) | ((time >= 20) & (time < 30)), 1.8, 0.0)
    bits = measure.sample_bits(time, raw, clock, 0.9)
    assert list(bits) == [1, 0, 1, 0]


def wake_signal(first_side, first_at, second_at):
    """MID ramps to 0.9 V by 0.3 us; x leaves the band on one side, then on the other."""
    time = np.linspace(0, 3e-6, 30001)
    mid = np.minimum(time / 0.3e-6, 1.0) * MID
    x = mid.copy()
    x[(time > first_at) & (time < first_at + 0.05e-6)] += first_side * 0.3
    x[(time > second_at) & (time < second_at + 0.05e-6)] -= first_side * 0.3
    return time, x, mid


@pytest.mark.parametrize("side", [1, -1])
def test_wake_time_takes_the_later_side(side):
    time, x, mid = wake_signal(side, 1.0e-6, 1.6e-6)
    assert measure.wake_time(time, x, mid, 0.3, release=0.2e-6) == pytest.approx(1.4e-6, abs=2e-9)
    time, x, mid = wake_signal(side, 1.6e-6, 1.0e-6)
    assert measure.wake_time(time, x, mid, 0.3, release=0.2e-6) == pytest.approx(1.4e-6, abs=2e-9)


def test_wake_time_ignores_exits_before_mid_settles():
    time, x, mid = wake_signal(1, 0.1e-6, 1.2e-6)
    # the early exit above is taken while MID still ramps, so a later one is needed
    assert measure.wake_time(time, x, mid, 0.3, release=0.0) is None


def test_wake_time_ignores_kickback_spikes():
    # 2 ns spikes of 25 mV on MID at every 0.25 us, past 2% of 0.9 V, must not hold off the exits
    time, x, mid = wake_signal(1, 1.0e-6, 1.6e-6)
    spikes = ((time % 0.25e-6) < 2e-9) & (time > 0.5e-6)
    mid = mid + 0.025 * spikes
    x = x + 0.025 * spikes
    assert measure.wake_time(time, x, mid, 0.3, release=0.2e-6) == pytest.approx(1.4e-6, abs=2e-9)


def test_wake_time_late_mid_step_holds_off_exits():
    # MID steps by 5% at 1.3 us and stays there: only exits after the step count
    time, x, mid = wake_signal(1, 1.0e-6, 1.6e-6)
    step = 0.045 * (time > 1.3e-6)
    mid, x = mid + step, x + step
    assert measure.wake_time(time, x, mid, 0.3, release=0.2e-6) is None


def test_settle_time_known_answer():
    # MID ramps to 0.9 V by 0.3 us and is within 2% from 0.294 us on
    time, x, mid = wake_signal(1, 1.0e-6, 1.6e-6)
    assert measure.settle_time(time, mid) == pytest.approx(0.294e-6 + 10e-9, abs=3e-9)


def test_settle_time_late_step_and_spikes():
    # a 5% step at 1.3 us moves the settling there; 2 ns spikes of 25 mV do not
    time, x, mid = wake_signal(1, 1.0e-6, 1.6e-6)
    spikes = ((time % 0.25e-6) < 2e-9) & (time > 0.5e-6)
    assert measure.settle_time(time, mid + 0.025 * spikes) < 0.35e-6
    stepped = mid - 0.045 * (time < 1.3e-6) * (time > 0.3e-6)
    assert measure.settle_time(time, stepped) == pytest.approx(1.3e-6, abs=25e-9)


def test_settle_time_rejects_garbled():
    time, x, mid = wake_signal(1, 1.0e-6, 1.6e-6)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.zeros_like(mid))
    with pytest.raises(ValueError):
        measure.settle_time(time[:-1], mid)


def test_moving_average_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time / 1e-6
    # the mean of a ramp over the preceding 0.1 us lags it by 0.05 us
    average = measure.moving_average(time, ramp, 0.1e-6)
    assert average[-1] == pytest.approx(0.95, abs=1e-6)
    assert average[500] == pytest.approx(0.45, abs=1e-6)
    # near the start the window is shorter
    assert average[50] == pytest.approx(0.025, abs=1e-6)
    with pytest.raises(ValueError):
        measure.moving_average(time, ramp, 0.0)


def test_wake_time_one_side_only_is_none():
    time = np.linspace(0, 1e-6, 1001)
    mid = np.full_like(time, MID)
    x = mid + 0.3 * (time > 0.5e-6)
    assert measure.wake_time(time, x, mid, 0.3, release=0.0) is None


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_band_exits_rejects_garbled(bad):
    time, x = sine()
    mid = np.full_like(time, MID)
    if bad == "nan":
        x[10] = np.nan
    elif bad == "short":
        mid = mid[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        measure.band_exits(time, x, mid, 0.15)


def test_time_above_known_duty():
    # X above MID for 30% of each period
    time = np.arange(0, 10e-6, 1e-9)
    x = np.where((time % 1e-6) < 0.3e-6, 1.2, 0.6)
    assert measure.time_above(time, x, np.full_like(time, 0.9)) == pytest.approx(0.3, abs=0.002)


def test_time_above_swapped_sign():
    time = np.arange(0, 10e-6, 1e-9)
    x = np.where((time % 1e-6) < 0.3e-6, 0.6, 1.2)
    assert measure.time_above(time, x, np.full_like(time, 0.9)) == pytest.approx(0.7, abs=0.002)


def test_time_above_weights_by_time():
    # 1000 dense samples below MID for 1.5 us, then 5 sparse ones above it for 2.5 us
    time = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1.5e-6, 4e-6, 6)))
    x = np.where(time <= 1e-6, 0.7, 1.1)
    assert measure.time_above(time, x, np.full_like(time, 0.9)) == pytest.approx(0.625, abs=0.001)


@pytest.mark.parametrize("bad", ["nan", "short", "ragged", "backwards"])
def test_time_above_rejects_garbled(bad):
    time = np.linspace(0, 1e-6, 11)
    x = np.full_like(time, 1.0)
    mid = np.full_like(time, 0.9)
    if bad == "nan":
        x[3] = np.nan
    elif bad == "short":
        time, x, mid = time[:1], x[:1], mid[:1]
    elif bad == "ragged":
        mid = mid[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        measure.time_above(time, x, mid)
