import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}


def layout_table():
    """{subcircuit: (ports, {device: (model, w, l, nf, drain, gate, source)})} from the layout script."""
    text = (ROOT / "layout" / "active_diode.tcl").read_text()
    body = re.search(r"^set subcircuits \{\n(.*?)^\}", text, re.M | re.S)[1]
    table = {}
    for name, ports, rows in re.findall(r"^\s+(\w+) \{([^}]*)\} \{\n(.*?)^\s+\}", body, re.M | re.S):
        devices = {}
        for line in rows.splitlines():
            words = line.split()
            if words:
                device, kind, w, l, nf, drain, gate, source = words
                devices[device] = (MODELS[kind], float(w), float(l), int(nf), drain, gate, source)
        table[name] = (ports.split(), devices)
    return table


def netlist(subcircuit, path):
    text = (ROOT / "cells" / path).read_text()
    body = re.search(rf"^\.subckt {subcircuit} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    devices = {}
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (words[5], float(values["w"]), float(values["l"]), int(values.get("nf", 1)),
                                 words[1], words[2], words[3])
    return body[1].split(), devices


def test_table_follows_the_netlists():
    table = layout_table()
    for subcircuit, path in [("adiode_comparator", "adiode_comparator.spice"),
                             ("lowside_driver", "gate_driver.spice"), ("power_nmos", "power_bridge.spice")]:
        assert table[subcircuit] == netlist(subcircuit, path), f"redraw {subcircuit}: the layout table differs"


def test_table_reads_every_device():
    table = layout_table()
    assert len(table["adiode_comparator"][1]) > 50
    assert table["power_nmos"][1]["XMN"][1:4] == (4900.0, 0.5, 490)


def passive_table(name):
    text = (ROOT / "layout" / "active_diode.tcl").read_text()
    body = re.search(rf"^set {name} \{{\n(.*?)^\}}", text, re.M | re.S)[1]
    return [line.split() for line in body.splitlines() if line.strip()]


def netlist_line(name):
    return re.search(rf"^{name} .*$", (ROOT / "cells" / "adiode_comparator.spice").read_text(), re.M)[0].split()


def netlist_names(model):
    text = (ROOT / "cells" / "adiode_comparator.spice").read_text()
    return sorted(re.findall(rf"^(X\w+) .* {model} ", text, re.M))


def test_capacitors_follow_the_netlist():
    rows = passive_table("capacitors")
    assert sorted(row[0] for row in rows) == netlist_names("sky130_fd_pr__cap_mim_m3_1")
    for name, subcircuit, top, bottom, w, l in rows:
        line = netlist_line(name)
        assert line[1:4] == [top, bottom, "sky130_fd_pr__cap_mim_m3_1"], name
        assert line[4:6] == [f"w={w}", f"l={l}"], name


def test_resistors_follow_the_netlist():
    rows = passive_table("resistors")
    assert sorted(row[0] for row in rows) == netlist_names("sky130_fd_pr__res_high_po_0p35")
    for name, subcircuit, first, second, body, l in rows:
        line = netlist_line(name)
        assert line[1:5] == [first, second, body, "sky130_fd_pr__res_high_po_0p35"], name
        assert line[5] == f"l={l}", name
