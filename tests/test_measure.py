import math
from pathlib import Path

import numpy as np
import pytest

from belcoil import measure
from belcoil.waveform import MeasurementError, read_table

FREQUENCY = 6.78e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def grid(cycles=4, points=4000):
    return np.linspace(0, cycles * PERIOD, cycles * points + 1)


CASES = Path(__file__).parent / "cases"


def battery_window():
    return read_table(str(CASES / "battery_window.dat"), ["current", "voltage", "power_in", "power_out"])


def test_battery_charge_leaves_out_the_capacitor():
    # 5 nC delivered while 1 uF rises by 0.5 mV, so the battery takes 4.5 nC in 1 us
    table = battery_window()
    charge = measure.battery_charge(table["time"], table["current"], table["voltage"], 1e-6, 0, 1e-6)
    assert charge == pytest.approx(4.5e-3, rel=1e-6)


def test_battery_charge_without_capacitor_is_the_mean():
    table = battery_window()
    charge = measure.battery_charge(table["time"], table["current"], table["voltage"], 0.0, 0, 1e-6)
    assert charge == pytest.approx(5e-3, rel=1e-6)


def test_battery_efficiency_leaves_out_the_stored_energy():
    # 18.50125 nJ out of 25 nJ, of which 1 uF took 1.850125 nJ from 3.7 to 3.7005 V
    table = battery_window()
    efficiency = measure.battery_efficiency_pct(table["time"], table["power_in"], table["power_out"],
                                                table["voltage"], 1e-6, 0, 1e-6)
    assert efficiency == pytest.approx(100 * 16.651125 / 25, rel=1e-6)


def test_battery_figures_need_a_capacitance():
    table = battery_window()
    with pytest.raises(MeasurementError, match="capacitance"):
        measure.battery_charge(table["time"], table["current"], table["voltage"], -1e-6, 0, 1e-6)
    with pytest.raises(MeasurementError, match="capacitance"):
        measure.battery_efficiency_pct(table["time"], table["power_in"], table["power_out"], table["voltage"],
                                       float("nan"), 0, 1e-6)


def test_battery_efficiency_needs_input_energy():
    table = battery_window()
    with pytest.raises(MeasurementError, match="input energy"):
        measure.battery_efficiency_pct(table["time"], -table["power_in"], table["power_out"], table["voltage"],
                                       1e-6, 0, 1e-6)


def test_efficiency_known_answer():
    time = grid()
    power_in = np.full_like(time, 0.2)
    power_out = 0.15 + 0.01 * np.sin(OMEGA * time)
    start, stop = 0, 4 * PERIOD
    assert measure.efficiency_pct(time, power_in, power_out, start, stop) == pytest.approx(75, abs=0.01)
    assert measure.efficiency_pct(time, power_out, power_in, start, stop) == pytest.approx(133.33, abs=0.01)


def test_efficiency_window_with_unrelated_powers():
    time = grid()
    # input constant, output only in the second half of the window
    power_in = np.full_like(time, 0.2)
    power_out = np.where(time > 2 * PERIOD, 0.3, 0.0)
    assert measure.efficiency_pct(time, power_in, power_out, 0, 4 * PERIOD) == pytest.approx(75, abs=0.1)
    assert measure.efficiency_pct(time, power_in, power_out, 2 * PERIOD, 4 * PERIOD) == pytest.approx(150, abs=0.1)
    assert measure.efficiency_pct(time, power_in, power_out, 0, 2 * PERIOD) == pytest.approx(0, abs=0.1)


def test_efficiency_needs_input_power():
    time = grid()
    with pytest.raises(MeasurementError):
        measure.efficiency_pct(time, -np.ones_like(time), np.ones_like(time), 0, PERIOD)


def late_gate(time, lateness):
    """Gate high from each rising zero crossing of sin to the falling one plus lateness."""
    phase = (time % PERIOD)
    return np.where((phase > 0) & (phase < PERIOD / 2 + lateness), 3.7, 0.0)


def test_reverse_charge_matches_lateness():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    windows = [(k * PERIOD - PERIOD / 4, (k + 1) * PERIOD - PERIOD / 4) for k in range(1, 3)]
    share = measure.reverse_pct(time, current, late_gate(time, 6e-9), 0.7, windows)
    assert share == pytest.approx(100 * (OMEGA * 6e-9 / 2) ** 2, rel=0.02)


def test_reverse_charge_early_turn_off_is_zero():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    windows = [(PERIOD * 0.75, PERIOD * 1.75)]
    assert measure.reverse_pct(time, current, late_gate(time, -5e-9), 0.7, windows) == 0


def test_reverse_charge_sign_of_current_matters():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    windows = [(PERIOD * 0.75, PERIOD * 1.75)]
    gate = late_gate(time, 6e-9)
    assert measure.reverse_pct(time, -current, gate, 0.7, windows) > 50


def test_reverse_charge_picks_worst_in_both_orders():
    time = grid(cycles=4, points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    phase = time % PERIOD
    cycle = np.floor(time / PERIOD)
    lateness = np.where(cycle == 1, 8e-9, 3e-9)
    gate = np.where((phase > 0) & (phase < PERIOD / 2 + lateness), 3.7, 0.0)
    early = (PERIOD * 0.75, PERIOD * 1.75)
    late = (PERIOD * 1.75, PERIOD * 2.75)
    worst = 100 * (OMEGA * 8e-9 / 2) ** 2
    assert measure.reverse_pct(time, current, gate, 0.7, [early, late]) == pytest.approx(worst, rel=0.03)
    assert measure.reverse_pct(time, current, gate, 0.7, [late, early]) == pytest.approx(worst, rel=0.03)


def test_turn_off_lateness_known_answer():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    windows = [(PERIOD * 0.75, PERIOD * 1.75), (PERIOD * 1.75, PERIOD * 2.75)]
    late = measure.turn_off_lateness(time, current, late_gate(time, 3e-9), 0.7, windows)
    assert late == pytest.approx(3e-9, abs=0.05e-9)
    early = measure.turn_off_lateness(time, current, late_gate(time, -5e-9), 0.7, windows)
    assert early == pytest.approx(-5e-9, abs=0.05e-9)


def test_turn_off_lateness_follows_the_current_sign():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    windows = [(PERIOD * 0.75, PERIOD * 1.75)]
    # on through the whole reverse lobe, which counts against the next forward lobe's end
    gate = np.where(((time % PERIOD) > 1e-9) & ((time % PERIOD) < PERIOD / 2 + 2e-9), 3.7, 0.0)
    late = measure.turn_off_lateness(time, -current, gate, 0.7, windows)
    assert late == pytest.approx(-PERIOD / 2 + 2e-9, abs=0.1e-9)
    assert measure.turn_off_lateness(time, current, gate, 0.7, windows) == pytest.approx(2e-9, abs=0.05e-9)


def test_turn_off_lateness_picks_worst_in_both_orders():
    time = grid(cycles=4, points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    phase = time % PERIOD
    cycle = np.floor(time / PERIOD)
    lateness = np.where(cycle == 1, 8e-9, -2e-9)
    gate = np.where((phase > 0) & (phase < PERIOD / 2 + lateness), 3.7, 0.0)
    first = (PERIOD * 0.75, PERIOD * 1.75)
    second = (PERIOD * 1.75, PERIOD * 2.75)
    assert measure.turn_off_lateness(time, current, gate, 0.7, [first, second]) == pytest.approx(8e-9, abs=0.05e-9)
    assert measure.turn_off_lateness(time, current, gate, 0.7, [second, first]) == pytest.approx(8e-9, abs=0.05e-9)
    assert measure.turn_off_lateness(time, current, gate, 0.7, [second]) == pytest.approx(-2e-9, abs=0.05e-9)


def test_turn_off_lateness_ends_at_the_burst():
    # two 25 ns lobes a half cycle, the gate on from 11 ns to 20 ns into the first
    time = np.linspace(0, PERIOD, 200001)
    phase = time % (PERIOD / 2)
    current = np.where(phase < 50e-9, 0.02 * np.sin(2 * np.pi * phase / 50e-9), 0.0)
    gate = np.where((phase > 11e-9) & (phase < 20e-9), 3.7, 0.0)
    lead = -measure.turn_off_lateness(time, current, gate, 0.7, [(0, PERIOD)])
    assert lead == pytest.approx(5e-9, abs=0.05e-9)


def test_turn_off_lateness_needs_a_whole_pulse():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    gate = late_gate(time, 3e-9)
    with pytest.raises(MeasurementError, match="no gate pulse"):
        measure.turn_off_lateness(time, current, np.zeros_like(time), 0.7, [(PERIOD * 0.75, PERIOD * 1.75)])
    stuck = np.where(time > PERIOD * 1.1, 3.7, gate)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.turn_off_lateness(time, current, stuck, 0.7, [(PERIOD * 0.75, PERIOD * 1.75)])
    with pytest.raises(MeasurementError, match="zero"):
        measure.turn_off_lateness(time, np.full_like(time, 0.05), gate, 0.7, [(PERIOD * 0.75, PERIOD * 1.75)])


def test_reverse_charge_without_forward_fails():
    time = grid()
    with pytest.raises(MeasurementError, match="forward"):
        measure.reverse_pct(time, -np.ones_like(time), np.full_like(time, 3.7), 0.7, [(0, PERIOD)])


def test_reverse_charge_without_gate_on_fails():
    time = grid(points=20000)
    current = 0.0785 * np.sin(OMEGA * time)
    gate = late_gate(time, 6e-9)
    gate[(time > PERIOD * 1.75) & (time < PERIOD * 2.75)] = 0.0
    windows = [(PERIOD * 0.75, PERIOD * 1.75), (PERIOD * 1.75, PERIOD * 2.75)]
    with pytest.raises(MeasurementError, match="never on"):
        measure.reverse_pct(time, current, gate, 0.7, windows)


def test_half_cycles_follow_direction():
    time = grid(cycles=4)
    current = np.sin(OMEGA * time - 0.3)
    rising = measure.half_cycles(time, current, 0, 4 * PERIOD, "rise")
    falling = measure.half_cycles(time, current, 0, 4 * PERIOD, "fall")
    assert rising[0][0] == pytest.approx(0.3 / OMEGA, rel=1e-3)
    assert falling[0][0] == pytest.approx((0.3 + math.pi) / OMEGA, rel=1e-3)
    assert rising[0][1] - rising[0][0] == pytest.approx(PERIOD, rel=1e-3)


def test_fundamental_windows_ignore_ringing():
    time = grid(cycles=6, points=8000)
    # a sine lagging by 0.4 rad with ringing at 5.3 times its frequency, as large as itself
    current = np.sin(OMEGA * time - 0.4) + np.sin(5.3 * OMEGA * time)
    for direction, offset in (("rise", 0.0), ("fall", math.pi)):
        windows = measure.fundamental_half_cycles(time, current, FREQUENCY, 0, time[-1], direction)
        assert windows[0][0] == pytest.approx((0.4 + offset) / OMEGA, abs=0.02 / OMEGA)
        assert windows[0][1] - windows[0][0] == pytest.approx(PERIOD, rel=1e-9)
        assert len(windows) == 5
    # the crossings of the raw current are many more
    assert len(measure.crossings(time, current, 0.0, "rise")) > 10


def test_fundamental_windows_need_a_current():
    time = grid()
    with pytest.raises(MeasurementError):
        measure.fundamental_half_cycles(time, np.zeros_like(time), FREQUENCY, 0, time[-1], "rise")
    with pytest.raises(MeasurementError):
        measure.fundamental_half_cycles(time, np.sin(OMEGA * time), FREQUENCY, 0, time[-1], "up")


def test_pulse_counts_and_faults():
    time = np.linspace(0, 3e-6, 30001)
    gate = np.zeros_like(time)
    for start in (0.2e-6, 1.2e-6, 1.6e-6):
        gate[(time > start) & (time < start + 0.1e-6)] = 3.7
    windows = [(0, 1e-6), (1e-6, 2e-6), (2e-6, 3e-6)]
    counts = measure.pulse_counts(time, gate, 1.85, windows)
    assert counts == [1, 2, 0]
    assert measure.pulse_faults(counts) == 2
    assert measure.pulse_faults([1, 1]) == 0
    with pytest.raises(MeasurementError):
        measure.pulse_faults([])


def test_returned_charge_share():
    time = grid(points=20000)
    current = 0.05 + 0.1 * np.sin(OMEGA * time)
    share = measure.returned_pct(time, current, 0, 4 * PERIOD)
    # negative lobe of 0.05 + 0.1 sin: known closed form
    angle = math.asin(0.5)
    lobe = 2 * 0.1 * math.cos(angle) - 0.05 * (math.pi - 2 * angle)
    positive = lobe + 0.05 * 2 * math.pi
    assert share == pytest.approx(100 * lobe / positive, rel=1e-3)


def test_dead_times_sign_and_size():
    time = np.linspace(0, 2 * PERIOD, 200001)
    phase = time % PERIOD
    half = PERIOD / 2
    # NMOS on in the first half, PMOS on in the second half with 3 ns dead time before,
    # and 2 ns of overlap at the PMOS turn-off
    gate_n = np.where(phase < half, 3.7, 0.0)
    gate_n = np.where(phase > PERIOD - 2e-9, 3.7, gate_n)
    gate_p = np.where((phase > half + 3e-9) & (phase < PERIOD), 0.0, 3.7)
    dead = measure.dead_times(time, gate_n, gate_p, 3.7, 0.5 * PERIOD, 1.9 * PERIOD)
    assert min(dead) == pytest.approx(-2e-9, abs=0.05e-9)
    assert max(dead) == pytest.approx(3e-9, abs=0.05e-9)


def test_dead_times_need_both_switches():
    time = grid()
    with pytest.raises(MeasurementError):
        measure.dead_times(time, np.zeros_like(time), np.full_like(time, 3.7), 3.7, 0, PERIOD)


def test_settle_time():
    time = np.linspace(0, 10e-6, 1001)
    values = 1 - np.exp(-time / 1e-6)
    settle = measure.settle_time(time, values, 1.0, 0.02, 0.0)
    assert settle == pytest.approx(-1e-6 * math.log(0.02), abs=0.02e-6)
    assert measure.settle_time(time, values, 1.0, 0.02, 8e-6) == 0.0
    with pytest.raises(MeasurementError):
        measure.settle_time(time, values, 2.0, 0.02, 0.0)


def rectifier_gates(time, lateness1, lateness2):
    """Gate 1 on while sin > 0, gate 2 while sin < 0, each turning off late."""
    phase = time % PERIOD
    gate1 = np.where((phase > 1e-9) & (phase < PERIOD / 2 + lateness1), 3.7, 0.0)
    gate2 = np.where((phase > PERIOD / 2 + 1e-9) | (phase < lateness2), 3.7, 0.0)
    return gate1, gate2


def test_active_start_finds_sustained_pulses():
    time = grid(cycles=8, points=4000)
    current = np.sin(OMEGA * time)
    gate1, gate2 = rectifier_gates(time, -5e-9, -5e-9)
    # both gates silent for the first three cycles
    gate1[time < 3 * PERIOD] = 0
    gate2[time < 3 * PERIOD] = 0
    windows1 = measure.half_cycles(time, current, 0, time[-1], "fall")
    windows2 = measure.half_cycles(time, current, 0, time[-1], "rise")
    start = measure.active_start(time, gate1, gate2, 1.85, windows1, windows2)
    assert start == pytest.approx(3 * PERIOD + 1e-9, abs=0.1e-9)
    # the same with the diodes' roles given in the other order
    again = measure.active_start(time, gate2, gate1, 1.85, windows2, windows1)
    assert again == pytest.approx(start)


def test_active_start_needs_pulses():
    time = grid(cycles=4)
    current = np.sin(OMEGA * time)
    windows = measure.half_cycles(time, current, 0, time[-1], "fall")
    silent = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure.active_start(time, silent, silent, 1.85, windows, windows)


def test_overlap_time():
    time = np.linspace(0, 100e-9, 10001)
    gate_n = np.where(time < 50e-9, 3.7, 0.0)
    gate_p = np.where(time > 46e-9, 0.0, 3.7)
    vbat = np.full_like(time, 3.7)
    assert measure.overlap_time(time, gate_n, gate_p, vbat, 0, 100e-9) == pytest.approx(4e-9, abs=0.05e-9)
    # PMOS on only after the NMOS is off
    late_p = np.where(time > 60e-9, 0.0, 3.7)
    assert measure.overlap_time(time, gate_n, late_p, vbat, 0, 100e-9) == 0


def test_overlap_counts_from_the_on_level():
    time = np.linspace(0, 100e-9, 10001)
    vbat = np.full_like(time, 4.2)
    # NMOS gate falls linearly from 4.2 V at 40 ns to 0 at 50 ns; PMOS on from 48 ns
    gate_n = np.clip(4.2 - 0.42e9 * (time - 40e-9), 0, 4.2)
    gate_p = np.where(time > 48e-9, 0.0, 4.2)
    # on above 0.5 V, so until 48.81 ns
    expected = (4.2 - 0.5) / 0.42e9 + 40e-9 - 48e-9
    assert measure.overlap_time(time, gate_n, gate_p, vbat, 0, 100e-9) == pytest.approx(expected, abs=0.05e-9)


def test_overlap_needs_both_switches_to_turn_on():
    time = np.linspace(0, 100e-9, 10001)
    vbat = np.full_like(time, 3.7)
    gate_n = np.where(time < 50e-9, 3.7, 0.0)
    with pytest.raises(MeasurementError, match="PMOS"):
        measure.overlap_time(time, gate_n, np.full_like(time, 3.7), vbat, 0, 100e-9)
    with pytest.raises(MeasurementError, match="NMOS"):
        measure.overlap_time(time, np.zeros_like(time), np.zeros_like(time), vbat, 0, 100e-9)


def receive_currents(reverse=0.02):
    """Two PMOS drains, each forward for a half cycle less 10 ns of reverse current at its end,
    and a supply draw of 0.2 mA."""
    time = np.linspace(0, 4 * PERIOD, 400001)
    phase = time % PERIOD
    half = PERIOD / 2
    first = np.where(phase < half - 10e-9, 0.08, np.where(phase < half, -reverse, 0.0))
    second = np.where((phase >= half) & (phase < PERIOD - 10e-9), 0.08,
                      np.where(phase >= PERIOD - 10e-9, -reverse, 0.0))
    return time, first + second - 0.2e-3, [first, second]


def expected_return_pct(reverse):
    returned = 2 * reverse * 10e-9
    delivered = 2 * 0.08 * (PERIOD / 2 - 10e-9) - returned - 0.2e-3 * PERIOD
    return 100 * returned / delivered


def test_pmos_return_known_answer():
    time, battery, drains = receive_currents()
    share = measure.pmos_return_pct(time, battery, drains, 0, 4 * PERIOD)
    assert share == pytest.approx(expected_return_pct(0.02), rel=0.01)


def test_pmos_return_follows_the_reverse_current_of_either_leg():
    time, battery, drains = receive_currents(reverse=0.04)
    assert measure.pmos_return_pct(time, battery, drains, 0, 4 * PERIOD) == pytest.approx(
        expected_return_pct(0.04), rel=0.01)
    # one leg forward only: half the returned charge, in either order
    forward = np.clip(drains[0], 0, None)
    for pair in ([forward, drains[1]], [drains[1], forward]):
        battery = pair[0] + pair[1] - 0.2e-3
        returned = 0.04 * 10e-9
        delivered = 2 * 0.08 * (PERIOD / 2 - 10e-9) - returned - 0.2e-3 * PERIOD
        assert measure.pmos_return_pct(time, battery, pair, 0, 4 * PERIOD) == pytest.approx(
            100 * returned / delivered, rel=0.01)


def test_pmos_return_fails_without_delivery():
    time, battery, drains = receive_currents()
    with pytest.raises(MeasurementError):
        measure.pmos_return_pct(time, -battery, drains, 0, 4 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.pmos_return_pct(time, battery, drains, 0, 5 * PERIOD)
