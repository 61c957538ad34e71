import pytest

from belcoil import merge

NETLIST = """* cell, extracted by Magic
.subckt cell A G S B
X0 A G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 S G A B sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=5 ps=9 w=10 l=0.5
X2 A G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=1
X3 A S G B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
Cw0 A B 1e-15
.ends cell""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_add():
    merged = devices(merge.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X3"]
    first = merge.parameters(" ".join(merged["X0"].split()[6:]))
    assert merge.number(first["w"]) == 20
    assert first["nf"] == "2"
    # the flipped finger's source area belongs to the first finger's drain
    assert merge.number(first["ad"]) == 6
    assert merge.number(first["as"]) == 5
    assert merge.number(first["pd"]) == 13


def test_other_lines_kept():
    merged = merge.merge(NETLIST)
    assert merged[1] == ".subckt cell A G S B"
    assert "Cw0 A B 1e-15" in merged
    assert merged[-1] == ".ends cell"


def test_garbled_parameter_fails():
    bad = NETLIST[:2] + ["X0 A G S B sky130_fd_pr__nfet_g5v0d10v5 w=ten l=0.5"] + NETLIST[-1:]
    with pytest.raises(ValueError):
        merge.merge(bad)


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        merge.merge(NETLIST[2:4])
