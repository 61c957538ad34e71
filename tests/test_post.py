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


def test_receiver_charge_below_target_fails(tmp_path):
    write_receiver(tmp_path, 0.045, 0.05)
    with pytest.raises(post.MeasurementError, match="10.0% from 50.00 mA"):
        post.receiver(str(tmp_path))


def test_receiver_charge_within_tolerance(tmp_path):
    write_receiver(tmp_path, 0.048, 0.05)
    figures = post.receiver(str(tmp_path))
    assert figures["charge_ma"] == pytest.approx(48, rel=1e-3)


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


def gate_pulses(time, active_from):
    phase = time % PERIOD
    gate1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 - 3e-9) & (time > active_from), 3.7, 0.0)
    gate2 = np.where((phase > PERIOD / 2 + 1e-9) & (phase < PERIOD - 3e-9) & (time > active_from), 3.7, 0.0)
    return gate1, gate2


def write_release(folder, trip_from, trip_to, active_from, stop=40 * PERIOD, overlap=False):
    time = np.linspace(0, stop, int(stop / PERIOD) * 2000 + 1)
    icoil = 0.0785 * np.sin(OMEGA * time)
    eoc = np.where((time > trip_from) & (time < trip_to), 4.1, 0.0)
    gate1, gate2 = gate_pulses(time, active_from)
    gatep1 = np.full_like(time, 4.1)
    if overlap:
        gatep1[(time % PERIOD > 10e-9) & (time % PERIOD < 12e-9)] = 0.0
    iout = np.where(eoc > 0, 0.0, np.abs(icoil))
    columns = [time, icoil, iout, eoc, gate1, gate2, gatep1, np.full_like(time, 4.1),
               np.full_like(time, 4.1), np.full_like(time, FREQUENCY)]
    names = "time icoil iout eoc gate1 gate2 gatep1 gatep2 vbat freq"
    np.savetxt(folder / "release.dat", np.column_stack(columns), header=names, comments="")


def test_release_figures(tmp_path):
    write_release(tmp_path, 5 * PERIOD, 15 * PERIOD, 20 * PERIOD)
    figures = post.release(str(tmp_path))
    assert figures["active_us"] == pytest.approx(1e6 * (5 * PERIOD + 1e-9), abs=0.01)
    assert figures["pulse_faults"] == 0
    assert figures["overlap_ns"] == 0
    assert figures["tripped_charge_ma"] == pytest.approx(0, abs=1e-9)


def test_release_overlap_is_counted(tmp_path):
    write_release(tmp_path, 5 * PERIOD, 15 * PERIOD, 20 * PERIOD, overlap=True)
    figures = post.release(str(tmp_path))
    # 2 ns of overlap in each cycle with gate 1 high, accumulated over the run
    assert figures["overlap_ns"] == pytest.approx(2 * 20, rel=0.1)


def test_release_without_trip_fails(tmp_path):
    write_release(tmp_path, 50 * PERIOD, 60 * PERIOD, 20 * PERIOD)
    with pytest.raises(post.MeasurementError, match="EOC"):
        post.release(str(tmp_path))


def test_release_never_active_fails(tmp_path):
    write_release(tmp_path, 5 * PERIOD, 15 * PERIOD, 100 * PERIOD)
    with pytest.raises(post.MeasurementError):
        post.release(str(tmp_path))


def test_coldstart_active_voltage(tmp_path):
    time = np.linspace(0, 40 * PERIOD, 80001)
    vbat = 0.17e6 * time
    icoil = 0.0785 * np.sin(OMEGA * time)
    gate1, gate2 = gate_pulses(time, 20 * PERIOD)
    columns = [time, icoil, gate1, gate2, vbat, np.zeros_like(time), np.full_like(time, FREQUENCY)]
    np.savetxt(tmp_path / "coldstart.dat", np.column_stack(columns),
               header="time icoil gate1 gate2 vbat eoc freq", comments="")
    figures = post.coldstart(str(tmp_path))
    assert figures["active_v"] == pytest.approx(0.17e6 * (20 * PERIOD + 1e-9), rel=1e-3)
    assert figures["slope_v_per_us"] == pytest.approx(0.17, rel=1e-3)
    assert figures["peak_v"] == pytest.approx(0.17e6 * 40 * PERIOD, rel=1e-3)


def test_coldstart_never_active_prints_no_active_figure(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 40001)
    columns = [time, 0.0785 * np.sin(OMEGA * time), np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, 2.5), np.zeros_like(time), np.full_like(time, FREQUENCY)]
    np.savetxt(tmp_path / "coldstart.dat", np.column_stack(columns),
               header="time icoil gate1 gate2 vbat eoc freq", comments="")
    figures = post.coldstart(str(tmp_path))
    assert "active_v" not in figures
    assert figures["peak_v"] == pytest.approx(2.5)


def test_release_double_pulse_in_last_cycles_is_a_fault(tmp_path):
    write_release(tmp_path, 5 * PERIOD, 15 * PERIOD, 20 * PERIOD)
    table = np.loadtxt(tmp_path / "release.dat", skiprows=1)
    time = table[:, 0]
    gap = (time % PERIOD > 30e-9) & (time % PERIOD < 35e-9) & (time > 35 * PERIOD) & (time < 36 * PERIOD)
    table[gap, 4] = 0.0
    names = open(tmp_path / "release.dat").readline()
    np.savetxt(tmp_path / "release.dat", table, header=names.strip(), comments="")
    figures = post.release(str(tmp_path))
    assert figures["pulse_faults"] == 1
    assert figures["active_us"] == pytest.approx(1e6 * (5 * PERIOD + 1e-9), abs=0.01)


def write_diodes(folder, charge, target, lateness1=3e-9, lateness2=5e-9, cycles=10, trip=-0.008, idle=60e-6):
    time = np.linspace(0, cycles * PERIOD, cycles * 6000 + 1)
    peak = math.pi / 2 * charge
    icoil = peak * np.sin(OMEGA * time)
    phase = time % PERIOD
    gate1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 + lateness1), 3.7, 0.0)
    gate2 = np.where((phase > PERIOD / 2 + 1e-9) | (phase < lateness2), 3.7, 0.0)
    ac1 = np.where(gate1 > 0, -0.5 * icoil, 3.7)
    ac2 = np.where(gate2 > 0, 0.4 * icoil, 3.7)
    columns = [time, ac1, ac2, icoil, np.abs(icoil), gate1, gate2, np.full_like(time, 3.7),
               np.full_like(time, target), np.full_like(time, FREQUENCY), np.full_like(time, trip),
               np.full_like(time, idle)]
    names = "time ac1 ac2 icoil ibat gate1 gate2 vbat target freq trip idle"
    np.savetxt(folder / "adiode.dat", np.column_stack(columns), header=names, comments="")


def test_diode_figures(tmp_path):
    write_diodes(tmp_path, 0.05, 0.05)
    figures = post.active_diodes(str(tmp_path))
    assert figures["vos_mv"] == pytest.approx(8)
    assert figures["idd_ua"] == pytest.approx(60)
    assert figures["charge_ma"] == pytest.approx(50, rel=1e-3)
    assert figures["late_ns"] == pytest.approx(5, abs=0.05)
    assert figures["reverse_pct"] == pytest.approx(100 * (OMEGA * 5e-9 / 2) ** 2, rel=0.05)
    assert figures["pulse_faults"] == 0
    assert figures["ron_ohm"] == pytest.approx(0.5, rel=1e-3)


def test_diode_figures_worst_leg_in_both_orders(tmp_path):
    write_diodes(tmp_path, 0.05, 0.05, lateness1=5e-9, lateness2=3e-9)
    assert post.active_diodes(str(tmp_path))["late_ns"] == pytest.approx(5, abs=0.05)


def test_diode_charge_off_target_fails(tmp_path):
    write_diodes(tmp_path, 0.05, 0.04)
    with pytest.raises(post.MeasurementError, match="charge current"):
        post.active_diodes(str(tmp_path))


def test_diode_failed_trip_prints_no_offset(tmp_path):
    write_diodes(tmp_path, 0.05, 0.05, trip=1.0, idle=-1.0)
    figures = post.active_diodes(str(tmp_path))
    assert "vos_mv" not in figures and "idd_ua" not in figures and "delay_ns" not in figures


def test_diode_missing_table_fails(tmp_path):
    assert post.main(["adiode", "--folder", str(tmp_path)]) == 1
