import tomllib

import pytest

from belcoil import crossings

PROJECT = {
    "models": {"no_liberty": "transistor-level cells"},
    "cell": [{"name": "active_diode", "schematic": "cells/active_diode.spice"}],
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in crossings.BENCHES + ["rx"]],
    "spec": [{"name": "adiode_late", "figure": "adiode.late_ns", "max": 6, "at": {"icharge": [0.005, 0.05]},
              "corners": ["ss_hot"], "reason": "slow corner"}],
}
LIMITS = {
    "kind": "models", "kit": "sky130",
    "spec": [{"name": "eoc_trip", "figure": "eoc.trip_v", "min": 4.14, "max": 4.26, "samples": 30,
              "statistic": "3sigma"},
             {"name": "receive_efficiency", "figure": "rx.efficiency_pct", "min": 80},
             {"name": "modes_overlap_fast_cold", "figure": "modes.overlap_ns", "max": 0, "at": {"temp": -20},
              "corners": ["ff_hot"]},
             {"name": "receive_light_stretch", "figure": "eoc.trip_v", "min": 70, "stretch": True}],
}


def test_config_holds_crossing_corners_and_block_rows():
    config = tomllib.loads(crossings.crossing_config(PROJECT, LIMITS))
    assert [corner["name"] for corner in config["corner"]] == [corner["name"] for corner in crossings.CORNERS]
    assert {bench["name"] for bench in config["bench"]} == set(crossings.BENCHES)
    rows = {row["name"]: row for row in config["spec"]}
    # whole-circuit, stretch and temperature-pinned rows are left out, mismatch and corner keys dropped
    assert set(rows) == {"eoc_trip", "adiode_late"}
    assert "samples" not in rows["eoc_trip"] and "corners" not in rows["adiode_late"]
    assert rows["adiode_late"]["at"] == {"icharge": [0.005, 0.05]}
    assert config["cell"][0]["schematic"] == "cells/active_diode.spice"


def test_ff_cold_corner_is_fast_at_full_battery():
    corner = next(corner for corner in crossings.CORNERS if corner["name"] == "ff_cold_4v2")
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ff", 4.2, -20)


def test_missing_bench_fails():
    project = dict(PROJECT, bench=[bench for bench in PROJECT["bench"] if bench["name"] != "eoc"])
    with pytest.raises(ValueError, match="eoc"):
        crossings.crossing_config(project, LIMITS)


def test_garbled_configuration_fails(tmp_path, capsys):
    (tmp_path / "project.toml").write_text("[[bench]\nname = \n")
    (tmp_path / "limits.toml").write_text('kind = "models"\n')
    assert crossings.main([str(tmp_path / "project.toml"), str(tmp_path / "limits.toml"),
                           str(tmp_path / "out.toml")]) == 1
    assert "error" in capsys.readouterr().err


def test_record_config_has_sign_off_corners_and_no_rows():
    limits = dict(LIMITS, corner=[{"name": "tt", "process": "tt", "vdd": 3.7, "temp": 25}])
    config = tomllib.loads(crossings.record_config(PROJECT, limits))
    assert [corner["name"] for corner in config["corner"]] == ["tt"]
    assert {bench["name"] for bench in config["bench"]} == {"modestep", "parked"}
    assert "spec" not in config
