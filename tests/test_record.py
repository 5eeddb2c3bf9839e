"""Figure record of a signoff sim run folder"""

import pytest

from model import record


def write_run(spec, bench, corner, run_text, post_text=None):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_text)
    if post_text is not None:
        (folder / "post.log").write_text(post_text)


def test_collect_and_page(tmp_path):
    write_run(tmp_path, "bits", "tt", "idd_active_ma = 0.33\n", "ones_fraction = 0.5\n")
    write_run(tmp_path, "bits", "ss", "idd_active_ma = 0.22\n", "")
    write_run(tmp_path, "midbuf", "tt", "pm_deg = 70.5\nnoise line\n")
    found = record.collect(tmp_path)
    assert found["bits"]["tt"] == {"idd_active_ma": 0.33, "ones_fraction": 0.5}
    assert found["midbuf"]["tt"] == {"pm_deg": 70.5}
    text = record.page(found, "Crossings", "build/x")
    # columns run ss then tt, and ss lost its post figure: the page says so instead of a gap
    assert "   * - ones_fraction\n     - failed\n     - 0.5\n" in text
    assert "   * - idd_active_ma\n     - 0.22\n     - 0.33\n" in text
    assert text.count(".. list-table::") == 2


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        record.collect(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "bits", "tt", "pm_deg = 1.2.3\n")
    with pytest.raises(SystemExit):
        record.collect(tmp_path)
