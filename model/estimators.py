"""Chaos and entropy estimators"""

import numpy as np


def _series(values, minimum):
    """A finite one-dimensional float series of at least minimum points."""
    if isinstance(values, (str, bytes)) or values is None:
        raise TypeError("a series must be a sequence of numbers")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError("a series must be one-dimensional")
    if len(array) < minimum:
        raise ValueError(f"a series needs at least {minimum} points, not {len(array)}")
    if not np.all(np.isfinite(array)):
        raise ValueError("the series holds a non-finite value")
    return array


def spectral_centroid(signal, interval, band):
    """Power-weighted mean frequency of the one-sided spectrum, mean removed, Hann window.

    Only the bins above DC and up to band count. interval and band are in reciprocal units.
    """
    signal = _series(signal, 8)
    if not interval > 0 or not band > 0:
        raise ValueError("interval and band must be positive")
    windowed = (signal - np.mean(signal)) * np.hanning(len(signal))
    power = np.abs(np.fft.rfft(windowed)) ** 2
    frequency = np.fft.rfftfreq(len(signal), interval)
    inside = (frequency > 0) & (frequency <= band)
    total = np.sum(power[inside])
    if not total > 0:
        raise ValueError("the series has no power in the band")
    return float(np.sum(frequency[inside] * power[inside]) / total)


def delay_embedding(signal, dimension, delay):
    """Rows (x[i], x[i + delay], ...) of the delay embedding."""
    count = len(signal) - (dimension - 1) * delay
    if count < 2:
        raise ValueError("the series is too short for this embedding")
    return np.column_stack([signal[k * delay:k * delay + count] for k in range(dimension)])


def rosenstein(signal, dimension, delay, theiler, horizon, fit=None, chunk=512):
    """Largest Lyapunov exponent per sample by Rosenstein's method.

    Every point's nearest neighbour, outside the Theiler window, is followed for horizon samples.
    The exponent is the slope of the mean log distance over the steps in fit (default: all).
    Returns the slope and the mean log distance at each step.
    """
    signal = _series(signal, 16)
    if min(dimension, delay, horizon) < 1 or theiler < 0:
        raise ValueError("dimension, delay and horizon must be positive, theiler not negative")
    points = delay_embedding(signal, dimension, delay)
    usable = len(points) - horizon
    if usable < 2 * theiler + 2:
        raise ValueError("the series is too short for this horizon and Theiler window")

    # find each point's nearest neighbour far enough away in time
    candidates = points[:usable]
    squares = np.sum(candidates ** 2, axis=1)
    neighbour = np.empty(usable, dtype=int)
    for start in range(0, usable, chunk):
        rows = candidates[start:start + chunk]
        distance = squares[start:start + chunk, None] + squares[None, :] - 2.0 * rows @ candidates.T
        index = np.arange(start, start + len(rows))
        near = np.abs(index[:, None] - np.arange(usable)[None, :]) <= theiler
        distance[near] = np.inf
        neighbour[start:start + len(rows)] = np.argmin(distance, axis=1)

    # follow the pairs and average the log distance
    origin = np.arange(usable)
    divergence = np.empty(horizon + 1)
    for offset in range(horizon + 1):
        gap = np.linalg.norm(points[origin + offset] - points[neighbour + offset], axis=1)
        gap = gap[gap > 0]
        if len(gap) == 0:
            raise ValueError("every pair coincides; the series repeats exactly")
        divergence[offset] = np.mean(np.log(gap))
    steps = np.arange(horizon + 1)
    chosen = steps if fit is None else steps[fit]
    slope = np.polyfit(chosen, divergence[chosen], 1)[0]
    return float(slope), divergence


def mean_square_displacement(p, q, last):
    """M(n) = mean over j of |P(j + n) - P(j)|^2 with P = p + i q, for n = 1 .. last, by FFT."""
    walk = p + 1j * q
    count = len(walk)
    size = 1 << int(np.ceil(np.log2(2 * count)))
    spectrum = np.fft.fft(walk, size)
    correlation = np.fft.ifft(np.abs(spectrum) ** 2)[1:last + 1].real

    # sums of |P|^2 over the later and the earlier points of each pair
    energy = np.abs(walk) ** 2
    cumulative = np.concatenate(([0.0], np.cumsum(energy)))
    lag = np.arange(1, last + 1)
    later = cumulative[count] - cumulative[lag]
    earlier = cumulative[count - lag]
    return (later + earlier - 2.0 * correlation) / (count - lag)


def test01(signal, trials=32, seed=1, fraction=0.1):
    """Median K of the 0-1 test for chaos (correlation method) over random c in (pi/5, 4 pi/5)."""
    signal = _series(signal, 100)
    if np.ptp(signal) == 0:
        raise ValueError("the series is constant")
    count = len(signal)
    last = max(int(count * fraction), 10)
    rng = np.random.default_rng(seed)
    index = np.arange(1, count + 1)
    lag = np.arange(1, last + 1)
    mean_square = np.mean(signal) ** 2
    values = []
    for c in rng.uniform(np.pi / 5, 4 * np.pi / 5, trials):
        p = np.cumsum(signal * np.cos(index * c))
        q = np.cumsum(signal * np.sin(index * c))
        displacement = mean_square_displacement(p, q, last)

        # take out the oscillating term, which does not grow
        modified = displacement - mean_square * (1 - np.cos(lag * c)) / (1 - np.cos(c))
        values.append(np.corrcoef(lag, modified)[0, 1])
    return float(np.median(values))


def mcv_min_entropy(bits):
    """Most-common-value min-entropy per sample (NIST SP 800-90B, Section 6.3.1)."""
    if isinstance(bits, (str, bytes)) or bits is None:
        raise TypeError("bits must be a sequence of 0 and 1")
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2:
        raise ValueError("bits must be a one-dimensional series of at least two samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    count = len(bits)
    ones = int(np.count_nonzero(bits == 1))
    p_hat = max(ones, count - ones) / count
    p_upper = min(1.0, p_hat + 2.576 * np.sqrt(p_hat * (1 - p_hat) / (count - 1)))
    return float(-np.log2(p_upper))


def lag_matches(values, lags, skip):
    """For each lag 1 to LAGS, the samples from SKIP on equal to the sample that lag before."""
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError("values must be one-dimensional")
    if lags < 1 or skip < lags or len(values) <= skip:
        raise ValueError("need 1 <= lags <= skip < number of values")
    return np.array([int(np.sum(values[skip:] == values[skip - lag:len(values) - lag])) for lag in range(1, lags + 1)])


def lag_peak(bits, window=1024, lags=16):
    """Largest count, over every whole window of the series and every lag 1 to LAGS, of the samples
    from the window's LAGS-th on equal to the sample that lag before, as the health test's lag
    test counts them."""
    if isinstance(bits, (str, bytes)) or bits is None:
        raise TypeError("bits must be a sequence of 0 and 1")
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be one-dimensional")
    if not 1 <= lags < window or len(bits) < window:
        raise ValueError(f"need 1 <= lags < window <= {len(bits)} samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    windows = bits[:len(bits) // window * window].reshape(-1, window)
    counts = [np.sum(windows[:, lags:] == windows[:, lags - lag:window - lag], axis=1) for lag in range(1, lags + 1)]
    return int(np.max(counts))
