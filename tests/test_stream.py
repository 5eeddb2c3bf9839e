"""Raw bits of the model for the health test bench"""

import numpy as np
import pytest

from model import estimators, stream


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


def test_offset_beyond_capture_gives_a_repeating_stream():
    # beyond the servo's capture range the core repeats itself within 16 samples
    chaotic = estimators.lag_peak(stream.bits(1024))
    periodic = estimators.lag_peak(stream.bits(1024, diode_offset_mv=-40))
    assert chaotic < 0.6 * 1008
    assert periodic > 0.7 * 1008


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
