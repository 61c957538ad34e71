import os

import pytest

from belcoil import times


def make_run(root, bench, point, minutes):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cmd")
    (folder / "run.log").write_text("log")
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1000 + 60 * minutes, 1000 + 60 * minutes))


def test_slowest_run_of_each_bench(tmp_path):
    make_run(tmp_path, "rx", "tt_vdd_3.7", 7.0)
    make_run(tmp_path, "rx", "ss_cold_vdd_3.7", 9.5)
    make_run(tmp_path, "eoc", "tt_sample_1", 0.1)
    found = times.run_times(str(tmp_path))
    assert found["rx"]["ss_cold_vdd_3.7"] == pytest.approx(9.5)
    text = times.table(found)
    assert "ss_cold_vdd_3.7" in text and "9.5" in text
    assert text.index("eoc") < text.index("rx")


def test_missing_folder_fails(tmp_path):
    assert times.main([str(tmp_path / "absent")]) == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert times.main([str(tmp_path)]) == 1
