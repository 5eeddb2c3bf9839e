"""Post scripts of the bits, wakeup and ramp benches on written waveforms"""

import numpy as np
import pytest

from model import bits, ramp, shorthold, supply, waveform, wakeup

VDD = 1.8
MID = 0.9


def write(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def bits_signals(pattern, end=40e-6):
    """2 MHz clock from 0.25 us, RAW set just after each rising edge, X jumping scrolls every 0.3 us."""
    time = np.arange(0, end, 1e-9)
    phase = (time - 0.25e-6) % 0.5e-6
    clock = np.where((time >= 0.25e-6) & (phase < 0.25e-6), VDD, 0.0)
    edge = np.floor((time - 0.25e-6 - 5e-9) / 0.5e-6).astype(int)
    raw = np.where(edge >= 0, np.array(pattern)[np.clip(edge, 0, len(pattern) - 1)] * VDD, 0.0)
    x = MID + 0.3 * np.where((time // 0.3e-6) % 2 == 0, 1.0, -1.0)
    pd_n = np.where(time > 0.1e-6, VDD, 0.0)
    return time, x, np.full_like(time, MID), raw, clock, pd_n


def test_bits_known_answer(tmp_path):
    # edges 2 us after the release at 0.1 us start at 2.25 us, the fifth edge; one in four of the
    # counted bits is a one
    pattern = [0] * 4 + [1, 0, 0, 0] * 16 + [1] * 10
    time, x, mid, raw, clock, pd_n = bits_signals(pattern)
    write(tmp_path / "bits.txt", time, x, mid, raw, clock, pd_n)
    columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    found = bits.figures(columns, VDD, VDD)
    assert found["ones_fraction"] == pytest.approx(0.25)
    # X changes scroll every 0.3 us over the 32 us of samples
    assert found["scroll_changes"] == pytest.approx(32 / 0.3, abs=2)
    assert found["dwell_cv"] == pytest.approx(0.0, abs=0.05)
    assert found["outer_swing_v"] == pytest.approx(0.3, abs=0.01)


def test_bits_inverted_raw(tmp_path):
    pattern = [0] * 4 + [0, 1, 1, 1] * 16 + [1] * 10
    time, x, mid, raw, clock, pd_n = bits_signals(pattern)
    write(tmp_path / "bits.txt", time, x, mid, raw, clock, pd_n)
    columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    assert bits.figures(columns, VDD, VDD)["ones_fraction"] == pytest.approx(0.75)


def test_bits_short_run_fails(tmp_path):
    time, x, mid, raw, clock, pd_n = bits_signals([0] * 80)
    keep = time < 20e-6
    write(tmp_path / "bits.txt", time[keep], x[keep], mid[keep], raw[keep], clock[keep], pd_n[keep])
    columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    with pytest.raises(SystemExit):
        bits.figures(columns, VDD, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk"])


@pytest.mark.parametrize("text", ["0 0.9 0 0.9\n1e-9 nan 1e-9 0.9\n", "0 0.9 0 0.9\n1e-9 0.8\n", "garbage here\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(SystemExit):
        waveform.read(tmp_path / "w.txt", ["x", "mid"])


def test_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "w.txt", time, time, time)
    with pytest.raises(SystemExit):
        waveform.read(tmp_path / "w.txt", ["x", "mid", "raw"])


def wake_signals(first_at, second_at):
    """Two releases (0.26 and 2.311 us); after each, X leaves above at first_at and below at second_at."""
    time = np.arange(0, 4.6e-6, 1e-9)
    pd_n = np.where((time > 0.261e-6) & ((time < 2.261e-6) | (time > 2.311e-6)), VDD, 0.0)
    mid = np.where(pd_n > 0, MID, 0.0)
    x = mid.copy()
    for release in (0.261e-6, 2.311e-6):
        x[(time > release + first_at) & (time < release + first_at + 30e-9)] += 0.3
        x[(time > release + second_at) & (time < release + second_at + 30e-9)] -= 0.3
    return time, x, mid, pd_n


@pytest.mark.parametrize("first, second", [(0.9e-6, 1.2e-6), (1.2e-6, 0.9e-6)])
def test_wakeup_takes_later_side(tmp_path, first, second):
    write(tmp_path / "wakeup.txt", *wake_signals(first, second))
    columns = waveform.read(tmp_path / "wakeup.txt", ["x", "mid", "pd_n"])
    found = wakeup.figures(columns, VDD)
    assert found["t_wake_us"] == pytest.approx(1.2, abs=0.01)
    assert found["t_wake_pulse_us"] == pytest.approx(1.2, abs=0.01)


def test_wakeup_one_side_fails(tmp_path):
    time, x, mid, pd_n = wake_signals(0.9e-6, 5e-6)
    write(tmp_path / "wakeup.txt", time, x, mid, pd_n)
    columns = waveform.read(tmp_path / "wakeup.txt", ["x", "mid", "pd_n"])
    with pytest.raises(SystemExit):
        wakeup.figures(columns, VDD)


def test_bits_window_follows_release(tmp_path):
    # 64 ones from the fifth edge; a release 2 us later moves the window four edges on
    pattern = [0] * 4 + [1] * 64 + [0] * 20
    time, x, mid, raw, clock, pd_n = bits_signals(pattern)
    late = np.where(time > 2.1e-6, VDD, 0.0)
    for release, expected in ((pd_n, 1.0), (late, 60 / 64)):
        write(tmp_path / "bits.txt", time, x, mid, raw, clock, release)
        columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
        assert bits.figures(columns, VDD, VDD)["ones_fraction"] == pytest.approx(expected)


@pytest.mark.parametrize("around_edges, at_edges, above", [(True, 1.0, 0.4), (False, 0.0, 0.6)])
def test_bits_edge_excess(tmp_path, around_edges, at_edges, above):
    # X above MID for 200 ns around each rising CLK edge, from 50 ns before it, or for the other
    # 300 ns of each period: the falling edges lie in the other part
    time, _, mid, raw, clock, pd_n = bits_signals([0] * 80)
    near = (time - 0.25e-6 + 50e-9) % 0.5e-6 < 200e-9
    x = MID + 0.3 * np.where(near == around_edges, 1.0, -1.0)
    write(tmp_path / "bits.txt", time, x, mid, raw, clock, pd_n)
    columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    found = bits.figures(columns, VDD, VDD)
    assert found["above_at_edges"] == pytest.approx(at_edges)
    assert found["above_mid"] == pytest.approx(above, abs=0.005)
    assert found["edge_excess"] == pytest.approx(at_edges - above, abs=0.005)


def test_bits_two_releases_fail(tmp_path):
    time, x, mid, raw, clock, pd_n = bits_signals([0] * 80)
    pd_n[(time > 1e-6) & (time < 1.1e-6)] = 0.0
    write(tmp_path / "bits.txt", time, x, mid, raw, clock, pd_n)
    columns = waveform.read(tmp_path / "bits.txt", ["x", "mid", "raw", "clk", "pd_n"])
    with pytest.raises(SystemExit):
        bits.figures(columns, VDD, VDD)


def ramp_signals(leaves):
    """Supply ramp to VDD in 10 us; X leaves above at 12 us, below at 12.5 us, then changes scroll
    after dwells of 0.1 and 0.3 us in turn, if leaves is set."""
    time = np.arange(0, 28e-6, 2e-9)
    supply = np.minimum(time / 10e-6, 1.0) * VDD
    mid = supply / 2
    side = np.zeros_like(time)
    if leaves:
        moments = [12e-6, 12.5e-6]
        while moments[-1] < time[-1]:
            moments.append(moments[-1] + (0.1e-6 if len(moments) % 2 == 0 else 0.3e-6))
        for index, (start, end) in enumerate(zip(moments[:-1], moments[1:])):
            side[(time >= start) & (time < end)] = 1.0 if index % 2 == 0 else -1.0
    return time, mid + 0.3 * side, mid, supply


def test_ramp_known_answer(tmp_path):
    write(tmp_path / "ramp.txt", *ramp_signals(True))
    columns = waveform.read(tmp_path / "ramp.txt", ["x", "mid", "vdda"])
    found = ramp.figures(columns, VDD)
    assert found["t_wake_ramp_us"] == pytest.approx(2.5, abs=0.01)
    # dwells of 0.1 and 0.3 us: 40 changes in 8 us, spread 0.1 / 0.2
    assert found["ramp_scroll_changes"] == pytest.approx(40, abs=1)
    assert found["ramp_dwell_cv"] == pytest.approx(0.5, abs=0.02)


def test_ramp_no_start_fails(tmp_path):
    write(tmp_path / "ramp.txt", *ramp_signals(False))
    columns = waveform.read(tmp_path / "ramp.txt", ["x", "mid", "vdda"])
    with pytest.raises(SystemExit):
        ramp.figures(columns, VDD)


def test_ramp_low_supply_fails(tmp_path):
    write(tmp_path / "ramp.txt", *ramp_signals(True))
    columns = waveform.read(tmp_path / "ramp.txt", ["x", "mid", "vdda"])
    with pytest.raises(SystemExit):
        ramp.figures(columns, 1.98)


def shorthold_signals(first_side):
    """bits_signals with MID rising over 0.3 us from the release at 0.1 us, X on MID until 0.6 us,
    one side from 0.6 us, the other from 0.9 us, then scroll changes every 0.3 us."""
    pattern = [0] * 4 + [1, 1, 0, 0] * 16 + [1] * 10
    time, x, mid, raw, clock, pd_n = bits_signals(pattern)
    mid = MID * np.clip((time - 0.1e-6) / 0.3e-6, 0.0, 1.0)
    side = np.where(((time - 0.6e-6) // 0.3e-6) % 2 == 0, first_side, -first_side)
    x = np.where(time < 0.6e-6, mid, MID + 0.3 * side)
    return time, x, mid, raw, clock, pd_n


@pytest.mark.parametrize("first_side", [1.0, -1.0])
def test_shorthold_known_answer(tmp_path, first_side):
    write(tmp_path / "shorthold.txt", *shorthold_signals(first_side))
    columns = waveform.read(tmp_path / "shorthold.txt", ["x", "mid", "raw", "clk", "pd_n"])
    found = shorthold.figures(columns, VDD, VDD)
    # both sides reached 0.8 us after the release, whichever comes first
    assert found["t_wake_us"] == pytest.approx(0.8, abs=0.01)
    # MID within 2% from 0.294 us after the release, read through the 20 ns average
    assert found["t_mid_settle_us"] == pytest.approx(0.304, abs=0.005)
    assert found["ones_fraction"] == pytest.approx(0.5)
    assert found["scroll_changes"] == pytest.approx(32 / 0.3, abs=2)
    assert found["dwell_cv"] == pytest.approx(0.0, abs=0.05)


def test_shorthold_one_side_fails(tmp_path):
    time, x, mid, raw, clock, pd_n = shorthold_signals(1.0)
    x = np.maximum(x, MID)
    write(tmp_path / "shorthold.txt", time, x, mid, raw, clock, pd_n)
    columns = waveform.read(tmp_path / "shorthold.txt", ["x", "mid", "raw", "clk", "pd_n"])
    with pytest.raises(SystemExit):
        shorthold.figures(columns, VDD, VDD)


def supply_signals(back_at):
    """bits_signals over 44 us with the supply up in 1 us, 0.1 V lower from 3 us, and back at back_at."""
    # one in four ones from the 17th edge at 8.25 us, all ones before it
    pattern = [1] * 16 + [1, 0, 0, 0] * 16 + [1] * 10
    time, x, mid, raw, clock, pd_n = bits_signals(pattern, end=44e-6)
    supply = np.interp(time, [0, 1e-6, 3e-6, 4e-6, back_at - 1e-6, back_at], [0, VDD, VDD, VDD - 0.1, VDD - 0.1, VDD])
    return time, x, mid, raw, clock, supply


def test_supply_known_answer(tmp_path):
    write(tmp_path / "supply.txt", *supply_signals(7e-6))
    columns = waveform.read(tmp_path / "supply.txt", ["x", "mid", "raw", "clk", "vdda"])
    found = supply.figures(columns, VDD, VDD)
    assert found["t_back_us"] == pytest.approx(7.0, abs=0.05)
    assert found["ones_fraction"] == pytest.approx(0.25)
    assert found["scroll_changes"] == pytest.approx(32 / 0.3, abs=2)


def test_supply_never_back_fails(tmp_path):
    time, x, mid, raw, clock, supply_pin = supply_signals(7e-6)
    supply_pin[time > 3e-6] = VDD - 0.1
    write(tmp_path / "supply.txt", time, x, mid, raw, clock, supply_pin)
    columns = waveform.read(tmp_path / "supply.txt", ["x", "mid", "raw", "clk", "vdda"])
    with pytest.raises(SystemExit):
        supply.figures(columns, VDD, VDD)


def test_supply_never_moves_fails(tmp_path):
    time, x, mid, raw, clock, supply_pin = supply_signals(7e-6)
    supply_pin = np.minimum(time / 1e-6, 1.0) * VDD
    write(tmp_path / "supply.txt", time, x, mid, raw, clock, supply_pin)
    columns = waveform.read(tmp_path / "supply.txt", ["x", "mid", "raw", "clk", "vdda"])
    with pytest.raises(SystemExit):
        supply.figures(columns, VDD, VDD)
