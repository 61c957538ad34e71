import math

import numpy as np
import pytest

from belcoil import post

FREQUENCY = 6.78e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY

# switch resistances of the synthetic receiver
NMOS_OHM = 0.5
PMOS_OHM = 0.8


def write_receiver(folder, charge, target, lateness=4e-9, cycles=12, measured=10, decouple=1e-6, rise=0.0):
    time = np.linspace(0, cycles * PERIOD, cycles * 3000 + 1)
    peak = math.pi / 2 * charge
    icoil = peak * np.sin(OMEGA * time)
    iout = np.abs(icoil)
    vbat = 3.7 + rise * time / time[-1]
    pout = vbat * iout
    pin = pout / 0.9
    phase = time % PERIOD
    gate1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 + lateness), 3.7, 0.0)
    gate2 = np.where((phase > PERIOD / 2 + 1e-9) | (phase < lateness), 3.7, 0.0)
    # The coil current leaves AC1 through MN1 from GND and returns through MP2
    # into VBAT in the first half cycle, and the other way in the second.
    pmos1 = np.clip(-icoil, 0, None)
    pmos2 = np.clip(icoil, 0, None)
    ac1 = np.where(icoil > 0, -NMOS_OHM * icoil, vbat + PMOS_OHM * pmos1)
    ac2 = np.where(icoil < 0, NMOS_OHM * icoil, vbat + PMOS_OHM * pmos2)
    columns = [time, pin, pout, icoil, iout, gate1, gate2, vbat,
               np.full_like(time, target), np.full_like(time, FREQUENCY), np.full_like(time, measured),
               np.full_like(time, decouple), ac1, ac2, pmos1, pmos2]
    names = "time pin pout icoil iout gate1 gate2 vbat target freq cycles decouple ac1 ac2 pmos1 pmos2"
    np.savetxt(folder / "rx.dat", np.column_stack(columns), header=names, comments="")


def test_receiver_figures(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    figures = post.receiver(str(tmp_path))
    assert figures["efficiency_pct"] == pytest.approx(90, abs=0.01)
    assert figures["charge_ma"] == pytest.approx(50, rel=1e-3)
    assert figures["reverse_pct"] == pytest.approx(100 * (OMEGA * 4e-9 / 2) ** 2, rel=0.05)
    assert figures["pulse_faults"] == 0
    assert figures["half_cycles"] >= 16


def test_receiver_turn_off_timing(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05, lateness=3e-9)
    figures = post.receiver(str(tmp_path))
    assert figures["late_ns"] == pytest.approx(3, abs=0.05)
    assert figures["lead_ns"] == pytest.approx(-3, abs=0.05)
    write_receiver(tmp_path, 0.05, 0.05, lateness=1.5e-9)
    figures = post.receiver(str(tmp_path))
    assert figures["late_ns"] == pytest.approx(1.5, abs=0.05)


def test_receiver_pmos_return(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    figures = post.receiver(str(tmp_path))
    assert figures["pmos_return_pct"] == 0


def test_receiver_loss_terms(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    figures = post.receiver(str(tmp_path))
    # each switch carries a half sine of pi/2 times 50 mA peak, so a leg's pair
    # loses R Ipk^2 / 4 and both legs R Ipk^2 / 2; the input is 185 mW / 0.9
    square = (math.pi / 2 * 0.05) ** 2 / 2
    assert figures["lowside_mw"] == pytest.approx(1000 * NMOS_OHM * square, rel=0.01)
    assert figures["pmos_mw"] == pytest.approx(1000 * PMOS_OHM * square, rel=0.01)
    total = 185 / 0.9 - 185
    assert figures["supply_mw"] == pytest.approx(total - 1000 * (NMOS_OHM + PMOS_OHM) * square, rel=0.01)


def test_receiver_loss_terms_follow_the_legs(tmp_path):
    # PMOS currents given to the wrong legs move the battery's power between the terms
    write_receiver(tmp_path, 0.05, 0.05)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = open(tmp_path / "rx.dat").readline().strip()
    table[:, [-2, -1]] = table[:, [-1, -2]]
    np.savetxt(tmp_path / "rx.dat", table, header=names, comments="")
    figures = post.receiver(str(tmp_path))
    assert figures["lowside_mw"] > 100
    assert figures["pmos_mw"] < -100


def test_receiver_without_pmos_currents_fails(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = "time pin pout icoil iout gate1 gate2 vbat target freq cycles decouple ac1 ac2 pmos1"
    np.savetxt(tmp_path / "rx.dat", table[:, :-1], header=names, comments="")
    with pytest.raises(post.MeasurementError, match="pmos2"):
        post.receiver(str(tmp_path))


def test_receiver_charge_leaves_out_the_decoupling_capacitor(tmp_path):
    # 10 mV over the whole run is 8.33 mV in the 10 measured cycles, 8.33 nC in
    # 1 uF against 73.7 nC delivered in them
    write_receiver(tmp_path, 0.05, 0.045, decouple=1e-6, rise=0.01)
    figures = post.receiver(str(tmp_path))
    window = 10 * PERIOD
    assert figures["charge_ma"] == pytest.approx(50 - 1000 * 1e-6 * 0.01 * 10 / 12 / window, rel=2e-3)
    assert figures["charge_ma"] == pytest.approx(44.35, abs=0.1)


def test_receiver_without_decoupling_column_fails(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = "time pin pout icoil iout gate1 gate2 vbat target freq cycles ac1 ac2 pmos1 pmos2"
    np.savetxt(tmp_path / "rx.dat", np.delete(table, 11, axis=1), header=names, comments="")
    with pytest.raises(post.MeasurementError, match="decouple"):
        post.receiver(str(tmp_path))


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


def test_receiver_worst_diode_in_both_orders(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05, lateness=4e-9)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = open(tmp_path / "rx.dat").readline().strip()
    time = table[:, 0]
    phase = time % PERIOD
    late1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 + 8e-9), 3.7, 0.0)
    late2 = np.where((phase > PERIOD / 2 + 1e-9) | (phase < 8e-9), 3.7, 0.0)
    worst = 100 * (OMEGA * 8e-9 / 2) ** 2
    for column, gate in ((5, late1), (6, late2)):
        changed = table.copy()
        changed[:, column] = gate
        np.savetxt(tmp_path / "rx.dat", changed, header=names, comments="")
        figures = post.receiver(str(tmp_path))
        assert figures["reverse_pct"] == pytest.approx(worst, rel=0.05)


def test_receiver_missed_pulse_leaves_out_reverse_charge(tmp_path, capsys):
    write_receiver(tmp_path, 0.05, 0.05)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = open(tmp_path / "rx.dat").readline().strip()
    time = table[:, 0]
    # gate 1 silent for two late cycles, so one whole measured window has no pulse
    table[(time > 8 * PERIOD) & (time < 10 * PERIOD), 5] = 0.0
    np.savetxt(tmp_path / "rx.dat", table, header=names, comments="")
    figures = post.receiver(str(tmp_path))
    assert "reverse_pct" not in figures
    assert figures["pulse_faults"] >= 1
    assert "never on" in capsys.readouterr().err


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
    # each PMOS conducts with the NMOS of the other leg
    gatep1 = np.where(gate2 > 0, 0.0, 4.1)
    gatep2 = np.where(gate1 > 0, 0.0, 4.1)
    if overlap:
        gatep1[(time % PERIOD > 10e-9) & (time % PERIOD < 12e-9)] = 0.0
    iout = np.where(eoc > 0, 0.0, np.abs(icoil))
    columns = [time, icoil, iout, eoc, gate1, gate2, gatep1, gatep2,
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


def write_coldstart(folder, trip_at=None):
    time = np.linspace(0, 40 * PERIOD, 80001)
    vbat = 0.17e6 * time
    if trip_at is not None:
        vbat = np.where(time < trip_at, vbat, 0.17e6 * trip_at)
    icoil = 0.0785 * np.sin(OMEGA * time)
    gate1, gate2 = gate_pulses(time, 20 * PERIOD)
    eoc = np.zeros_like(time) if trip_at is None else np.where(time > trip_at, 3.0, 0.0)
    columns = [time, icoil, gate1, gate2, vbat, eoc, np.full_like(time, FREQUENCY)]
    np.savetxt(folder / "coldstart.dat", np.column_stack(columns),
               header="time icoil gate1 gate2 vbat eoc freq", comments="")


def test_coldstart_active_voltage(tmp_path):
    write_coldstart(tmp_path, 35 * PERIOD)
    figures = post.coldstart(str(tmp_path))
    assert figures["active_v"] == pytest.approx(0.17e6 * (20 * PERIOD + 1e-9), rel=1e-3)
    assert figures["slope_v_per_us"] == pytest.approx(0.17, rel=1e-3)
    assert figures["peak_v"] == pytest.approx(0.17e6 * 35 * PERIOD, rel=1e-3)


def test_coldstart_without_trip_prints_no_peak(tmp_path):
    write_coldstart(tmp_path)
    figures = post.coldstart(str(tmp_path))
    assert "peak_v" not in figures
    assert figures["active_v"] == pytest.approx(0.17e6 * (20 * PERIOD + 1e-9), rel=1e-3)


def test_coldstart_eoc_near_zero_is_no_trip(tmp_path):
    write_coldstart(tmp_path)
    table = np.loadtxt(tmp_path / "coldstart.dat", skiprows=1)
    table[:10, 5] = table[:10, 4]
    np.savetxt(tmp_path / "coldstart.dat", table, header="time icoil gate1 gate2 vbat eoc freq", comments="")
    assert "peak_v" not in post.coldstart(str(tmp_path))


def test_coldstart_never_active_prints_no_active_figure(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 40001)
    columns = [time, 0.0785 * np.sin(OMEGA * time), np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, 2.5), np.zeros_like(time), np.full_like(time, FREQUENCY)]
    np.savetxt(tmp_path / "coldstart.dat", np.column_stack(columns),
               header="time icoil gate1 gate2 vbat eoc freq", comments="")
    figures = post.coldstart(str(tmp_path))
    assert "active_v" not in figures
    assert "peak_v" not in figures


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


def write_transmitter(folder, dead, efficiency=0.9, cycles=12):
    time = np.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
    phase = time % PERIOD
    half = PERIOD / 2
    # leg 1: NMOS in the first half, PMOS in the second, dead time at each edge
    gn1 = np.where((phase > dead) & (phase < half), 4.2, 0.0)
    gp1 = np.where((phase > half + dead) & (phase < PERIOD), 0.0, 4.2)
    gn2 = np.where(phase > half + dead, 4.2, 0.0)
    gp2 = np.where((phase > dead) & (phase < half), 0.0, 4.2)
    ptank = 0.35 + 0.1 * np.sin(2 * OMEGA * time)
    pbat = np.full_like(time, 0.35 / efficiency)
    columns = [time, pbat, ptank, gn1, gn2, gp1, gp2, np.full_like(time, 4.2), np.full_like(time, FREQUENCY)]
    np.savetxt(folder / "tx.dat", np.column_stack(columns),
               header="time pbat ptank gn1 gn2 gp1 gp2 vbat freq", comments="")


def test_transmitter_figures(tmp_path):
    write_transmitter(tmp_path, 3e-9)
    figures = post.transmitter(str(tmp_path))
    assert figures["efficiency_pct"] == pytest.approx(90, abs=0.05)
    assert figures["output_mw"] == pytest.approx(350, rel=1e-3)
    assert figures["dead_ns"] == pytest.approx(3, abs=0.02)
    assert figures["dead_max_ns"] == pytest.approx(3, abs=0.02)


def test_transmitter_overlap_is_negative_dead_time(tmp_path):
    write_transmitter(tmp_path, 3e-9)
    table = np.loadtxt(tmp_path / "tx.dat", skiprows=1)
    names = open(tmp_path / "tx.dat").readline().strip()
    phase = table[:, 0] % PERIOD
    # the PMOS of leg 1 turns on 2 ns before its NMOS turns off
    table[:, 5] = np.where((phase > PERIOD / 2 - 2e-9) & (phase < PERIOD), 0.0, 4.2)
    np.savetxt(tmp_path / "tx.dat", table, header=names, comments="")
    figures = post.transmitter(str(tmp_path))
    assert figures["dead_ns"] == pytest.approx(-2, abs=0.02)
    assert figures["dead_max_ns"] == pytest.approx(3, abs=0.02)


def test_transmitter_without_battery_power_fails(tmp_path):
    write_transmitter(tmp_path, 3e-9, efficiency=-0.9)
    with pytest.raises(post.MeasurementError, match="battery power"):
        post.transmitter(str(tmp_path))


def write_wake(folder, release, active_from, stop=40 * PERIOD):
    time = np.linspace(0, stop, int(stop / PERIOD) * 2000 + 1)
    pd = np.where(time < release, 3.0, 0.0)
    icoil = 0.0785 * np.sin(OMEGA * time)
    gate1, gate2 = gate_pulses(time, active_from)
    gatep1 = np.where(gate2 > 0, 0.0, 3.0)
    gatep2 = np.where(gate1 > 0, 0.0, 3.0)
    columns = [time, pd, icoil, np.abs(icoil), gate1, gate2, gatep1, gatep2,
               np.full_like(time, 3.0), np.full_like(time, FREQUENCY)]
    np.savetxt(folder / "wake.dat", np.column_stack(columns),
               header="time pd icoil iout gate1 gate2 gatep1 gatep2 vbat freq", comments="")


def test_wake_time_from_pd_release(tmp_path):
    write_wake(tmp_path, 3 * PERIOD, 10 * PERIOD)
    figures = post.wake(str(tmp_path))
    assert figures["wake_us"] == pytest.approx(1e6 * (7 * PERIOD + 1e-9), abs=0.005)
    assert figures["pulse_faults"] == 0
    assert figures["overlap_ns"] == 0


def test_wake_needs_one_pd_release(tmp_path):
    write_wake(tmp_path, 3 * PERIOD, 10 * PERIOD)
    table = np.loadtxt(tmp_path / "wake.dat", skiprows=1)
    names = open(tmp_path / "wake.dat").readline().strip()
    table[:, 1] = 0.0
    np.savetxt(tmp_path / "wake.dat", table, header=names, comments="")
    with pytest.raises(post.MeasurementError, match="PD"):
        post.wake(str(tmp_path))


def write_parked(folder, peak=0.7, gate_drop=False, cycles=12):
    time = np.linspace(0, cycles * PERIOD, cycles * 2000 + 1)
    icoil = peak * np.sin(OMEGA * time)
    pcoil = 0.2 * icoil ** 2
    gate = np.full_like(time, 4.2)
    if gate_drop:
        gate[(time > 10 * PERIOD) & (time < 10.2 * PERIOD)] = 0.0
    columns = [time, icoil, np.zeros_like(time), pcoil, np.zeros_like(time), gate, np.full_like(time, 4.2),
               np.full_like(time, 4.2), np.full_like(time, FREQUENCY)]
    np.savetxt(folder / "parked.dat", np.column_stack(columns),
               header="time icoil iout pcoil eoc gate1 gate2 vbat freq", comments="")


def test_parked_rms_and_dissipation(tmp_path):
    write_parked(tmp_path)
    figures = post.parked(str(tmp_path))
    assert figures["nmos_rms_ma"] == pytest.approx(700 / math.sqrt(2), rel=1e-3)
    assert figures["coil_peak_ma"] == pytest.approx(700, rel=1e-3)
    # 0.2 Ohm at 0.495 A RMS
    assert figures["dissipation_mw"] == pytest.approx(1000 * 0.2 * 0.7 ** 2 / 2, rel=1e-3)


def test_parked_gate_leaving_the_short_fails(tmp_path):
    write_parked(tmp_path, gate_drop=True)
    with pytest.raises(post.MeasurementError, match="gate1"):
        post.parked(str(tmp_path))


def write_modestep(folder, steps=1, overlap=False):
    stop = 30 * PERIOD
    time = np.linspace(0, stop, 30 * 2000 + 1)
    mode = np.where((time > 5 * PERIOD) & (time < 20 * PERIOD), 3.7, 0.0)
    if steps == 0:
        mode[:] = 0.0
    icoil = 0.0785 * np.sin(OMEGA * time)
    iout = np.abs(icoil)
    iout[(time > 5 * PERIOD) & (time < 5.1 * PERIOD)] = -0.3
    gate1, gate2 = gate_pulses(time, 0.0)
    gatep1 = np.where(gate2 > 0, 0.0, 3.7)
    gatep2 = np.where(gate1 > 0, 0.0, 3.7)
    if overlap:
        phase = time % PERIOD
        gatep2[(phase > PERIOD / 2 + 10e-9) & (phase < PERIOD / 2 + 13e-9)] = 0.0
    columns = [time, icoil, iout, mode, gate1, gate2, gatep1, gatep2, np.full_like(time, 3.7),
               np.full_like(time, FREQUENCY)]
    np.savetxt(folder / "modestep.dat", np.column_stack(columns),
               header="time icoil iout mode gate1 gate2 gatep1 gatep2 vbat freq", comments="")


def test_modestep_figures(tmp_path):
    write_modestep(tmp_path)
    figures = post.modestep(str(tmp_path))
    assert figures["overlap_ns"] == 0
    assert figures["battery_peak_ma"] == pytest.approx(300, rel=1e-6)
    assert figures["discharge_peak_ma"] == pytest.approx(300, rel=1e-6)


def test_modestep_overlap_is_counted(tmp_path):
    write_modestep(tmp_path, overlap=True)
    # 3 ns in each of 30 cycles with gate 2 high and the PMOS of its own leg on
    assert post.modestep(str(tmp_path))["overlap_ns"] == pytest.approx(90, rel=0.05)


def test_modestep_without_a_step_fails(tmp_path):
    write_modestep(tmp_path, steps=0)
    with pytest.raises(post.MeasurementError, match="MODE"):
        post.modestep(str(tmp_path))


def test_receiver_measures_the_cycles_the_run_names(tmp_path):
    # the charge current steps up 4 cycles before the end, so 4 cycles read the new
    # value and 10 cycles a mix of both
    write_receiver(tmp_path, 0.05, 0.05, measured=4)
    table = np.loadtxt(tmp_path / "rx.dat", skiprows=1)
    names = open(tmp_path / "rx.dat").readline().strip()
    time = table[:, 0]
    late = time >= time[-1] - 4 * PERIOD
    table[late, 4] *= 1.02
    np.savetxt(tmp_path / "rx.dat", table, header=names, comments="")
    assert post.receiver(str(tmp_path))["charge_ma"] == pytest.approx(51, rel=1e-3)
    table[:, 10] = 10
    np.savetxt(tmp_path / "rx.dat", table, header=names, comments="")
    assert post.receiver(str(tmp_path))["charge_ma"] == pytest.approx(50.4, rel=1e-3)


def test_receiver_with_a_garbled_cycle_count_fails(tmp_path):
    write_receiver(tmp_path, 0.05, 0.05, measured=2.5)
    with pytest.raises(post.MeasurementError, match="2.5 cycles"):
        post.receiver(str(tmp_path))
    write_receiver(tmp_path, 0.05, 0.05, measured=0)
    with pytest.raises(post.MeasurementError, match="0 cycles"):
        post.receiver(str(tmp_path))
