"""Raw bits of the model for the health test bench"""

import numpy as np
import pytest

from model import stream


def test_count_and_values(tmp_path):
    target = tmp_path / "bits.txt"
    stream.main(["200", str(target)])
    text = target.read_text().strip()
    assert len(text) == 200
    assert set(text) <= {"0", "1"}


def test_same_seed_same_bits():
    first = stream.bits(300, seed=7)
    assert np.array_equal(first, stream.bits(300, seed=7))
    assert not np.array_equal(first, stream.bits(300, seed=8))


def test_both_values_occur():
    values = stream.bits(300)
    assert 0.2 < np.mean(values) < 0.8


def test_longest_run():
    assert stream.longest_run(np.array([0, 1, 1, 1, 0, 0])) == 3
    assert stream.longest_run(np.array([1, 1, 0, 0, 0, 0])) == 4


@pytest.mark.parametrize("arguments", [["twenty", "bits.txt"], ["-5", "bits.txt"], ["100"], []])
def test_garbled_arguments_fail(tmp_path, monkeypatch, arguments):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        stream.main(arguments)
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "bits.txt").exists()


def test_lag_matches_known_answer():
    # period 3 of 0 0 1: lags 3 and 6 match everywhere, lags 1, 2, 4 and 5 at a third of places
    values = np.array([0, 0, 1] * 40)
    counts = stream.lag_matches(values, 6, 6)
    assert counts.tolist() == [38, 38, 114, 38, 38, 114]


def test_lag_matches_counts_the_lag_asked_for():
    # a run of ones in zeros: lag 1 matches all but the two edges, lag 2 all but four
    values = np.zeros(40, dtype=int)
    values[20:30] = 1
    counts = stream.lag_matches(values, 2, 2)
    assert counts.tolist() == [38 - 2, 38 - 4]


@pytest.mark.parametrize("lags, skip, length", [(0, 4, 10), (5, 4, 10), (2, 10, 10)])
def test_lag_matches_bad_arguments_fail(lags, skip, length):
    with pytest.raises(ValueError):
        stream.lag_matches(np.zeros(length), lags, skip)


def test_offset_beyond_capture_gives_a_repeating_stream():
    # beyond the servo's capture range the core repeats itself within 16 samples
    chaotic = stream.lag_matches(stream.bits(1040), 16, 16)
    periodic = stream.lag_matches(stream.bits(1040, diode_offset_mv=-40), 16, 16)
    assert chaotic.max() < 0.6 * 1024
    assert periodic.max() > 0.7 * 1024


def test_offset_argument(tmp_path):
    target = tmp_path / "bits.txt"
    stream.main(["100", str(target), "-40"])
    assert len(target.read_text().strip()) == 100


@pytest.mark.parametrize("offset", ["forty", "nan"])
def test_garbled_offset_fails(tmp_path, offset):
    target = tmp_path / "bits.txt"
    with pytest.raises(SystemExit) as stop:
        stream.main(["100", str(target), offset])
    assert stop.value.code not in (0, None)
    assert not target.exists()
