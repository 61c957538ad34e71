import math

import pytest

from belcoil import link


def test_rectifier_load():
    assert link.rectifier_load(3.7, 0.05, 1.0) == pytest.approx(8 * 3.7 / (math.pi ** 2 * 0.05))
    with pytest.raises(ValueError):
        link.rectifier_load(3.7, 0.0, 0.9)


def test_solution_at_resonance():
    resonance = 1 / (2 * math.pi * math.sqrt(link.INDUCTANCE * link.CAPACITANCE))
    drive = link.solve(3.7, 0.05, 1.0, resonance)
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
    assert drive.load == pytest.approx(66.65, abs=0.01)
    assert abs(drive.primary) == pytest.approx(0.7352, abs=1e-3)
    assert abs(drive.source) == pytest.approx(2.0879, abs=1e-3)


def test_charge_current_inverts_solution():
    for charge in (0.005, 0.05):
        drive = link.solve(3.0, charge)
        assert link.charge_current(abs(drive.source), 3.0) == pytest.approx(charge, rel=1e-6)


def test_capacitor_voltage_lags_current():
    voltage = link.capacitor_voltage(1.0)
    assert link.phase_degrees(voltage) == pytest.approx(-90)
    assert abs(voltage) == pytest.approx(1 / (2 * math.pi * 6.78e6 * 1e-9))


def test_zero_scale_at_the_back_emf():
    # open-circuit EMF of the secondary at the zero scale equals 0.78 of 4 VBAT / pi
    drive = link.solve(3.7, 0.05)
    scale = link.zero_scale(3.7, 0.05)
    omega_m = 2 * math.pi * link.FREQUENCY * link.COUPLING * link.INDUCTANCE
    primary = abs(complex(link.RESISTANCE + link.SOURCE_RESISTANCE, link.reactance()))
    emf = omega_m * scale * abs(drive.source) / primary
    assert emf == pytest.approx(0.78 * 4 / math.pi * 3.7, rel=1e-9)
    assert 0.45 < scale < 0.55
    assert link.zero_scale(3.7, 0.005) > scale
