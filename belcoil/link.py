"""Phasor solution of the series-series link driving a full-wave rectifier."""

import cmath
import math
from dataclasses import dataclass

# LINK
FREQUENCY = 6.78e6
INDUCTANCE = 560e-9
CAPACITANCE = 1e-9
RESISTANCE = 0.35
COUPLING = 0.3

# Primary source resistance, the two switches of a transmitting bridge
SOURCE_RESISTANCE = 1.7


@dataclass
class Drive:
    load: float            # rectifier's equivalent resistance, Ohm
    secondary: complex     # coil current phasor, peak A
    primary: complex       # primary current phasor, peak A
    source: complex        # primary drive phasor, peak V


def reactance(frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    return omega * INDUCTANCE - 1 / (omega * CAPACITANCE)


# Rectifier fundamental in phase with the coil current: a back EMF of
# IN_PHASE times the square wave's 4 VBAT / pi, plus RECTIFIER_RESISTANCE
# times the current. Fitted to receive runs at 5 and 50 mA, tt.
IN_PHASE = 0.973
RECTIFIER_RESISTANCE = 3.55


def rectifier_load(battery, charge):
    """Equivalent resistance of the rectifier at a charge current."""
    if charge <= 0 or battery <= 0:
        raise ValueError("battery and charge must be positive")
    peak = math.pi / 2 * charge
    return RECTIFIER_RESISTANCE + IN_PHASE * 4 / math.pi * battery / peak


def solve(battery, charge, frequency=FREQUENCY):
    """Primary drive for a charge current, coil current in cosine phase.

    The secondary loop is Z2 I2 + j w M I1 = 0 with the rectifier as a
    resistance; the primary is Vs = Z1 I1 + j w M I2.
    """
    omega = 2 * math.pi * frequency
    mutual = omega * COUPLING * INDUCTANCE
    detuning = reactance(frequency)
    load = rectifier_load(battery, charge)

    secondary = complex(math.pi / 2 * charge, 0)
    loop2 = complex(RESISTANCE + load, detuning)
    primary = -secondary * loop2 / (1j * mutual)
    loop1 = complex(RESISTANCE + SOURCE_RESISTANCE, detuning)
    source = primary * loop1 + 1j * mutual * secondary
    return Drive(load, secondary, primary, source)


def charge_current(source, battery, frequency=FREQUENCY):
    """Charge current that a drive amplitude gives, by bisection on solve()."""
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(solve(battery, middle, frequency).source) < abs(source):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def capacitor_voltage(current, frequency=FREQUENCY):
    """Steady-state voltage phasor across a tank capacitor carrying current."""
    return current / (1j * 2 * math.pi * frequency * CAPACITANCE)


def phase_degrees(phasor):
    return math.degrees(cmath.phase(phasor))
