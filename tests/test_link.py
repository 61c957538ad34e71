import math

import pytest

from belcoil import link


def test_rectifier_load():
    # back EMF 0.973 * 4 * 3.7 / pi = 4.5839 V over a 78.54 mA peak, plus 3.55 Ohm
    assert link.rectifier_load(3.7, 0.05) == pytest.approx(3.55 + 4.5839 / 0.078540, rel=1e-4)
    # the back EMF weighs ten times more at a tenth of the current
    assert link.rectifier_load(3.7, 0.005) - 3.55 == pytest.approx(10 * (link.rectifier_load(3.7, 0.05) - 3.55))
    with pytest.raises(ValueError):
        link.rectifier_load(3.7, 0.0)
    with pytest.raises(ValueError):
        link.rectifier_load(-3.7, 0.05)


def test_solution_at_resonance():
    resonance = 1 / (2 * math.pi * math.sqrt(link.INDUCTANCE * link.CAPACITANCE))
    drive = link.solve(3.7, 0.05, resonance)
    omega_m = 2 * math.pi * resonance * link.COUPLING * link.INDUCTANCE
    r2 = link.RESISTANCE + drive.load
    current = math.pi / 2 * 0.05
    r1 = link.RESISTANCE + link.SOURCE_RESISTANCE
    expected = current * (r1 * r2 + omega_m ** 2) / omega_m
    assert abs(drive.source) == pytest.approx(expected, rel=1e-9)
    assert drive.primary.real == pytest.approx(0, abs=1e-12)


def test_solution_detuned_link():
    drive = link.solve(3.7, 0.05)
    assert link.reactance() == pytest.approx(0.3818, abs=1e-3)
    assert drive.load == pytest.approx(61.91, abs=0.01)
    assert abs(drive.primary) == pytest.approx(0.6833, abs=1e-3)
    assert abs(drive.source) == pytest.approx(1.9796, abs=1e-3)


def test_charge_current_inverts_solution():
    for charge in (0.005, 0.05):
        drive = link.solve(3.0, charge)
        assert link.charge_current(abs(drive.source), 3.0) == pytest.approx(charge, rel=1e-6)


def test_capacitor_voltage_lags_current():
    voltage = link.capacitor_voltage(1.0)
    assert link.phase_degrees(voltage) == pytest.approx(-90)
    assert abs(voltage) == pytest.approx(1 / (2 * math.pi * 6.78e6 * 1e-9))


def test_detuning_sign():
    # above resonance the series tank is inductive, below it capacitive
    resonance = 1 / (2 * math.pi * math.sqrt(link.INDUCTANCE * link.CAPACITANCE))
    assert link.reactance(1.01 * resonance) > 0
    assert link.reactance(0.99 * resonance) < 0
    # the primary current leads the secondary by more than 90 degrees above resonance
    above = link.solve(3.7, 0.05, 1.01 * resonance)
    below = link.solve(3.7, 0.05, 0.99 * resonance)
    assert link.phase_degrees(above.primary) > 90
    assert link.phase_degrees(below.primary) < 90
