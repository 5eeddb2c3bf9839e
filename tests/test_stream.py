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
