import math

import numpy as np
import pytest

from belcoil import post

FREQUENCY = 6.78e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def write_receiver(folder, charge, target, lateness=4e-9, cycles=12):
    time = np.linspace(0, cycles * PERIOD, cycles * 3000 + 1)
    peak = math.pi / 2 * charge
    icoil = peak * np.sin(OMEGA * time)
    iout = np.abs(icoil)
    vbat = np.full_like(time, 3.7)
    pout = vbat * iout
    pin = pout / 0.9
    phase = time % PERIOD
    gate1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 + lateness), 3.7, 0.0)
    gate2 = np.where((phase > PERIOD / 2 + 1e-9) | (phase < lateness), 3.7, 0.0)
    columns = [time, pin, pout, icoil, iout, gate1, gate2, vbat,
               np.full_like(time, target), np.full_like(time, FREQUENCY)]
    names = "time pin pout icoil iout gate1 gate2 vbat target freq"
    np.savetxt(folder / "rx.dat", np.column_stack(columns), header=names, comments="")


def test_receiver_figures(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    figures = post.receiver(str(tmp_path))
    assert figures["efficiency_pct"] == pytest.approx(90, abs=0.01)
    assert figures["charge_ma"] == pytest.approx(50, rel=1e-3)
    assert figures["reverse_pct"] == pytest.approx(100 * (OMEGA * 4e-9 / 2) ** 2, rel=0.05)
    assert figures["pulse_faults"] == 0
    assert figures["half_cycles"] >= 16


def test_receiver_charge_off_target_fails(tmp_path):
    write_receiver(tmp_path, 0.05, 0.045)
    with pytest.raises(post.MeasurementError, match="charge current"):
        post.receiver(str(tmp_path))


def test_receiver_garbled_table_fails(tmp_path, capsys):
    (tmp_path / "rx.dat").write_text("time pin\n0 1\n1e-9 oops\n")
    assert post.main(["rx", "--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_receiver_missing_table_fails(tmp_path):
    assert post.main(["rx", "--folder", str(tmp_path)]) == 1


def test_idle_current(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    ibat = np.where(time > 10e-6, 150e-6, 300e-6)
    columns = [time, ibat, np.zeros_like(time), np.zeros_like(time), np.full_like(time, 3.7)]
    np.savetxt(tmp_path / "bias.dat", np.column_stack(columns), header="time ibat gate1 gate2 vbat", comments="")
    figures = post.idle(str(tmp_path), "bias")
    assert figures["idd_ua"] == pytest.approx(150, rel=1e-6)
    assert figures["gate_pulses"] == 0
