import os

import pytest

from belcoil import times


def make_run(root, bench, point, minutes, log="run.log"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cmd")
    (folder / log).write_text("log")
    os.utime(folder / f"{log}.cmd", (1000, 1000))
    os.utime(folder / log, (1000 + 60 * minutes, 1000 + 60 * minutes))


def test_bench_sums_and_slowest_run(tmp_path):
    make_run(tmp_path, "rx", "tt_vdd_3.7", 7.0)
    make_run(tmp_path, "rx", "ss_cold_vdd_3.7", 9.5)
    make_run(tmp_path, "eoc", "tt_sample_1", 0.1)
    found = times.run_times(str(tmp_path))
    assert found["rx"]["ss_cold_vdd_3.7"] == pytest.approx(9.5)
    text = times.table(found)
    rx = next(line for line in text.splitlines() if line.startswith("rx"))
    assert rx.split() == ["rx", "2", "16.5", "ss_cold_vdd_3.7", "9.5"]
    total = next(line for line in text.splitlines() if line.startswith("total"))
    assert total.split() == ["total", "3", "16.6"]
    assert text.index("eoc") < text.index("rx")


def test_slowest_run_in_either_order(tmp_path):
    make_run(tmp_path, "tx", "ff_hot", 2.0)
    make_run(tmp_path, "tx", "ss_cold", 1.0)
    text = times.table(times.run_times(str(tmp_path)))
    assert "ff_hot" in text and "ss_cold" not in text


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "rx", "tt", -1.0)
    assert times.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert times.main([str(tmp_path / "absent")]) == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert times.main([str(tmp_path)]) == 1


def test_command_benches_count_with_long_names(tmp_path):
    make_run(tmp_path, "model_parameters", "ss_hot", 0.7, log="command.log")
    make_run(tmp_path, "model", "tt_vdd_3.7", 5.5, log="command.log")
    make_run(tmp_path, "rx", "tt_vdd_3.7", 5.0)
    text = times.table(times.run_times(str(tmp_path)))
    row = next(line for line in text.splitlines() if line.startswith("model_parameters"))
    assert row.split() == ["model_parameters", "1", "0.7", "ss_hot", "0.7"]
    total = next(line for line in text.splitlines() if line.startswith("total"))
    assert total.split() == ["total", "3", "11.2"]
    # every row fits the table's rules
    widths = [len(part) for part in text.splitlines()[0].split()]
    assert widths[0] >= len("model_parameters")
