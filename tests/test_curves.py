import pytest

from belcoil import curves
from belcoil.waveform import MeasurementError


def make_run(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_sweep_orders_points_and_keeps_failed_runs(tmp_path):
    make_run(tmp_path, "tt_icharge_0.05_vdd_3.7", "charge_ma = 49.8\nefficiency_pct = 95.0\n")
    make_run(tmp_path, "tt_icharge_0.005_vdd_3.7", "efficiency_pct = 77.5\n")
    make_run(tmp_path, "tt_icharge_0.01_vdd_3.7",
             "efficiency_pct = 87.5\nerror: charge current 11.43 mA is 14.3% from 10.00 mA\n")
    points = curves.sweep(tmp_path, "icharge", "efficiency_pct")
    assert points == [(0.005, 77.5), (0.01, None), (0.05, 95.0)]


def test_sweep_reads_the_parameter_not_the_battery(tmp_path):
    make_run(tmp_path, "tt_rterm_160.0_vdd_4.2", "efficiency_pct = 91.3\n")
    make_run(tmp_path, "tt_rterm_20.0_vdd_4.2", "efficiency_pct = 94.6\n")
    assert curves.sweep(tmp_path, "rterm", "efficiency_pct") == [(20.0, 94.6), (160.0, 91.3)]


def test_sweep_fails_without_runs_or_logs(tmp_path):
    with pytest.raises(MeasurementError):
        curves.sweep(tmp_path / "none", "icharge", "efficiency_pct")
    (tmp_path / "tt_icharge_0.05_vdd_3.7").mkdir()
    with pytest.raises(MeasurementError, match="post.log"):
        curves.sweep(tmp_path, "icharge", "efficiency_pct")


def test_sweep_fails_when_the_parameter_is_not_in_the_name(tmp_path):
    make_run(tmp_path, "tt_vdd_3.7", "efficiency_pct = 95.0\n")
    with pytest.raises(MeasurementError, match="icharge"):
        curves.sweep(tmp_path, "icharge", "efficiency_pct")
