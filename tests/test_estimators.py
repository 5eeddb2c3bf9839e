"""Chaos and entropy estimators"""

import numpy as np
import pytest

from model import estimators


def logistic(count, start=0.3):
    values = np.empty(count)
    values[0] = start
    for index in range(1, count):
        values[index] = 4.0 * values[index - 1] * (1.0 - values[index - 1])
    return values


# spectral centroid

def test_centroid_of_a_sine_is_its_frequency():
    time = np.arange(20000) * 1e-9
    assert estimators.spectral_centroid(np.sin(2 * np.pi * 31e6 * time), 1e-9, 200e6) == pytest.approx(31e6, rel=0.01)


def test_centroid_of_two_tones_is_their_power_weighted_mean():
    # amplitudes 1 and 2, so powers 1 and 4
    time = np.arange(40000) * 1e-9
    signal = np.sin(2 * np.pi * 10e6 * time) + 2 * np.sin(2 * np.pi * 50e6 * time)
    expected = (1 * 10e6 + 4 * 50e6) / 5
    assert estimators.spectral_centroid(signal, 1e-9, 200e6) == pytest.approx(expected, rel=0.01)


def test_centroid_ignores_the_mean_and_tones_above_the_band():
    time = np.arange(20000) * 1e-9
    signal = 0.9 + np.sin(2 * np.pi * 20e6 * time) + np.sin(2 * np.pi * 300e6 * time)
    assert estimators.spectral_centroid(signal, 1e-9, 200e6) == pytest.approx(20e6, rel=0.01)


@pytest.mark.parametrize("signal", [[], [1.0, np.nan] * 10, "0101010101", None])
def test_centroid_rejects_bad_input(signal):
    with pytest.raises((ValueError, TypeError)):
        estimators.spectral_centroid(signal, 1e-9, 200e6)


def test_centroid_rejects_a_constant():
    with pytest.raises(ValueError):
        estimators.spectral_centroid(np.ones(100), 1e-9, 200e6)


# Rosenstein

def test_logistic_map_has_lyapunov_ln2_per_step():
    slope, divergence = estimators.rosenstein(logistic(5000), dimension=2, delay=1, theiler=0, horizon=8, fit=slice(0, 5))
    assert slope == pytest.approx(np.log(2), rel=0.05)
    assert divergence[4] > divergence[0]


def test_sine_has_no_divergence():
    index = np.arange(5000)
    signal = np.sin(2 * np.pi * index / 17.3)
    slope, _ = estimators.rosenstein(signal, dimension=3, delay=4, theiler=20, horizon=20)
    assert abs(slope) < 0.01


@pytest.mark.parametrize("signal", [[], [0.1] * 5, [0.1, np.inf] * 100, "abc"])
def test_rosenstein_rejects_bad_input(signal):
    with pytest.raises((ValueError, TypeError)):
        estimators.rosenstein(signal, dimension=2, delay=1, theiler=0, horizon=5)


# 0-1 test

def test_sine_gives_k_near_zero():
    index = np.arange(20000)
    assert abs(estimators.test01(np.sin(2 * np.pi * index / 7.3))) < 0.1


def test_logistic_map_gives_k_near_one():
    assert estimators.test01(logistic(5000)) > 0.9


def test_mean_square_displacement_by_fft_matches_the_direct_sum():
    rng = np.random.default_rng(3)
    p, q = np.cumsum(rng.normal(size=300)), np.cumsum(rng.normal(size=300))
    direct = [np.mean((p[n:] - p[:-n]) ** 2 + (q[n:] - q[:-n]) ** 2) for n in range(1, 31)]
    assert estimators.mean_square_displacement(p, q, 30) == pytest.approx(direct, rel=1e-9)


@pytest.mark.parametrize("signal", [[], np.ones(1000), [0.2, np.nan] * 100, "0.1 0.2"])
def test_test01_rejects_bad_input(signal):
    with pytest.raises((ValueError, TypeError)):
        estimators.test01(signal)


# most common value

def test_mcv_of_a_known_count():
    # p_hat 0.6, p_u = 0.6 + 2.576 sqrt(0.24 / 999) = 0.63993, h = -log2(0.63993)
    bits = np.array([1] * 600 + [0] * 400)
    assert estimators.mcv_min_entropy(bits) == pytest.approx(0.64402, abs=1e-4)


def test_mcv_takes_the_most_common_value_either_way():
    ones_heavy = np.array([1] * 300 + [0] * 100)
    zeros_heavy = 1 - ones_heavy
    # p_hat 0.75, p_u = 0.75 + 2.576 sqrt(0.1875 / 399) = 0.80584
    assert estimators.mcv_min_entropy(ones_heavy) == pytest.approx(0.31143, abs=1e-4)
    assert estimators.mcv_min_entropy(zeros_heavy) == pytest.approx(0.31143, abs=1e-4)


def test_mcv_of_a_constant_string_is_zero():
    assert estimators.mcv_min_entropy(np.zeros(1000, dtype=int)) == 0.0


@pytest.mark.parametrize("bits", [[], [1], [0, 1, 2], [0.0, np.nan], "0110", None])
def test_mcv_rejects_bad_input(bits):
    with pytest.raises((ValueError, TypeError)):
        estimators.mcv_min_entropy(bits)
