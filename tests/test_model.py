from pathlib import Path

import pytest

from belcoil import model

CASES = Path(__file__).parent / "cases" / "model"


def rendered():
    return model.render(CASES / "deck.sp", "header.spice", CASES / "netlist.spice", CASES / "cells")


def test_render_orders_title_header_netlist_body():
    lines = rendered().splitlines()
    assert lines[0] == "* a bench of the cells below"
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {CASES / 'netlist.spice'}"
    assert lines[-1] == ".end"


def test_render_keeps_only_the_cells_the_netlist_lacks():
    text = rendered()
    # the top is written in, the leaf comes from the netlist alone
    assert ".subckt top A B" in text
    assert "RLEAF" not in text
    assert "leaf.spice" not in text


def test_render_writes_nested_includes_in_order():
    lines = rendered().splitlines()
    assert lines.index(".ic v(a)=0") < lines.index("RLINK a b 1") < lines.index("VSUP vbat 0 {vdd}")


def test_render_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.spice\n.end\n")
    with pytest.raises(model.SimulationError, match="nowhere.spice"):
        model.render(deck, "header.spice", CASES / "netlist.spice", CASES / "cells")


def test_figures_are_read_and_garbled_lines_skipped():
    output = "rn_ohm = 0.4015\nvtn_v = \nnote: ton_ns = 13\ncac_pf=25.9\n"
    assert model.figures_of(output) == {"rn_ohm": 0.4015, "cac_pf": 25.9}


def test_a_missing_figure_fails():
    with pytest.raises(model.SimulationError, match="vtn_v"):
        model.need({"rn_ohm": 0.4}, ["rn_ohm", "vtn_v"], "model_switch")


def test_agreement_in_both_orders():
    assert model.agreement(95.0, 93.5) == pytest.approx(1.5)
    assert model.agreement(93.5, 95.0) == pytest.approx(1.5)


def test_parameter_lines_carry_si_units():
    values = {name: 1.0 for name in model.PARAMETERS}
    lines = dict(line.split()[1].split("=") for line in model.parameter_lines(values))
    assert float(lines["rn"]) == 1.0
    assert float(lines["toff"]) == pytest.approx(1e-9)
    assert float(lines["vos"]) == pytest.approx(1e-3)
    assert float(lines["ibias"]) == pytest.approx(1e-6)
    assert float(lines["qgn"]) == pytest.approx(1e-12)
    assert float(lines["cac"]) == pytest.approx(1e-12)


def test_named_figures_take_their_printed_units():
    values = {name: 2.0 for name in model.PARAMETERS}
    named = model.named(values)
    assert named["toff_ns"] == 2.0
    assert named["ibias_ua"] == 2.0
    assert named["rn_ohm"] == 2.0


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["parameters"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_render_finds_the_run_folders_parameters(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include model_parameters.spice\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "model_parameters.spice").write_text(".param rn=0.4\n")
    text = model.render(deck, "header.spice", CASES / "netlist.spice", CASES / "cells", search=[run])
    assert ".param rn=0.4" in text.splitlines()


def test_shortened_sets_the_compared_cycles_once():
    text = "* deck\n.param cycles={icharge < 0.01 ? 10 : 6}\nVSTOP stop 0 PWL(0 0 {cycles/fdrive} 0)\n"
    shortened = model.shortened(text).splitlines()
    assert shortened[1] == f".param cycles={model.COMPARED_CYCLES}"
    assert shortened[2] == "VSTOP stop 0 PWL(0 0 {cycles/fdrive} 0)"
    with pytest.raises(model.SimulationError, match="cycles"):
        model.shortened("* deck\n.param count=8\n")
    with pytest.raises(model.SimulationError, match="once"):
        model.shortened(text + text)
