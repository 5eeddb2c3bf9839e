"""Scroll, dwell and bit figures"""

import numpy as np


def _check(*arrays):
    """Reject empty, ragged or non-finite input."""
    length = len(arrays[0])
    for array in arrays:
        if len(array) != length:
            raise ValueError("waveforms of unequal length")
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds a non-finite value")
    if length < 2:
        raise ValueError("waveform has fewer than two points")


def band_exits(time, x, mid, half_band, start=None):
    """Times and sides (+1 above, -1 below) at which x leaves the band |x - mid| < half_band.

    Every entry into a zone outside the band is an exit. Exits before start are ignored.
    """
    time, x, mid = (np.asarray(a, dtype=float) for a in (time, x, mid))
    _check(time, x, mid)
    if not half_band > 0:
        raise ValueError("half_band must be positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")

    # classify every point: +1 above the band, -1 below, 0 inside
    offset = x - mid
    zone = np.where(offset >= half_band, 1, np.where(offset <= -half_band, -1, 0))
    if start is not None:
        zone[time < start] = 0

    exits = []
    for index in np.flatnonzero(zone[1:] != zone[:-1]) + 1:
        side = zone[index]
        if side != 0:
            # interpolate the crossing of the band edge
            level = mid[index] + side * half_band
            x0, x1 = x[index - 1], x[index]
            t0, t1 = time[index - 1], time[index]
            fraction = 0.0 if x1 == x0 else (level - x0) / (x1 - x0)
            exits.append((t0 + min(max(fraction, 0.0), 1.0) * (t1 - t0), int(side)))
    return exits


def scroll_changes(exits):
    """Times at which x leaves the band on the side opposite to its last exit."""
    changes = []
    last = 0
    for moment, side in exits:
        if last and side != last:
            changes.append(moment)
        last = side
    return changes


def dwell_cv(changes, minimum=16):
    """Standard deviation over mean of the times between scroll changes; 0 below minimum changes."""
    if len(changes) < minimum:
        return 0.0
    dwell = np.diff(np.asarray(changes, dtype=float))
    if np.any(dwell <= 0):
        raise ValueError("scroll changes must be in time order")
    return float(np.std(dwell) / np.mean(dwell))


def time_above(time, x, mid):
    """Share of the time for which x lies above mid, each interval taken at its midpoint."""
    time, x, mid = (np.asarray(a, dtype=float) for a in (time, x, mid))
    _check(time, x, mid)
    step = np.diff(time)
    if np.any(step <= 0):
        raise ValueError("time must increase")
    offset = x - mid
    above = (offset[1:] + offset[:-1]) > 0
    return float(np.sum(step[above]) / np.sum(step))


def ones_fraction(bits):
    """Share of ones among the bits, which must be 0 or 1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return float(np.mean(bits))


def sample_bits(time, raw, clock, threshold):
    """RAW levels read just before each rising clock edge after the first one, as 0 or 1."""
    time, raw, clock = (np.asarray(a, dtype=float) for a in (time, raw, clock))
    _check(time, raw, clock)
    high = clock > threshold
    rising = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    return (raw[rising - 1] > threshold).astype(int)


def moving_average(time, signal, span):
    """Mean of signal over the preceding span of time at every point (shorter near the start)."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    _check(time, signal)
    if not span > 0:
        raise ValueError("span must be positive")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    start = np.maximum(time - span, time[0])
    width = time - start
    average = signal.copy()
    inside = width > 0
    average[inside] = (integral[inside] - np.interp(start[inside], time, integral)) / width[inside]
    return average


def settle_time(time, mid, settle=0.02, span=20e-9):
    """Time from which mid stays within settle of its final value, or None if it never does.

    The test reads mid averaged over span, so that the comparator's kickback spikes of a few ns do
    not count as mid moving, and takes the final value as the median of the last tenth of the run.
    """
    time, mid = (np.asarray(a, dtype=float) for a in (time, mid))
    _check(time, mid)
    smooth = moving_average(time, mid, span)
    final = float(np.median(smooth[time >= time[0] + 0.9 * (time[-1] - time[0])]))
    if not final > 0:
        raise ValueError("mid has no final value above ground")
    outside = np.abs(smooth - final) > settle * final
    settled = time[np.flatnonzero(outside)[-1] + 1] if np.any(outside) else time[0]
    return None if settled >= time[-1] else float(settled)


def wake_time(time, x, mid, outer_swing, release, settle=0.02, span=20e-9):
    """Time from release until x has left the band |x - mid| < outer_swing / 2 on both sides.

    Exits count only once mid is within settle of its final value for good (settle_time).
    Returns None when x never leaves on both sides.
    """
    time, x, mid = (np.asarray(a, dtype=float) for a in (time, x, mid))
    _check(time, x, mid)
    settled = settle_time(time, mid, settle, span)
    if settled is None:
        return None
    start = max(settled, release)
    exits = band_exits(time, x, mid, outer_swing / 2, start=start)
    seen = {}
    for moment, side in exits:
        seen.setdefault(side, moment)
        if len(seen) == 2:
            return max(seen.values()) - release
    return None
