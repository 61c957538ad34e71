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


# Share of the rectifier's square-wave fundamental in phase with the coil current
IN_PHASE = 0.78


def rectifier_load(battery, charge, efficiency):
    """8 VBAT / (pi^2 eta I), the input resistance of a full-wave rectifier."""
    if charge <= 0 or battery <= 0 or not 0 < efficiency <= 1:
        raise ValueError("battery, charge and efficiency must be positive")
    return 8 * battery / (math.pi ** 2 * efficiency * charge)


def solve(battery, charge, efficiency=0.9, frequency=FREQUENCY):
    """Primary drive for a charge current, coil current in cosine phase.

    The secondary loop is Z2 I2 + j w M I1 = 0 with the rectifier as a
    resistance; the primary is Vs = Z1 I1 + j w M I2.
    """
    omega = 2 * math.pi * frequency
    mutual = omega * COUPLING * INDUCTANCE
    detuning = reactance(frequency)
    load = rectifier_load(battery, charge, efficiency)

    secondary = complex(math.pi / 2 * charge, 0)
    loop2 = complex(RESISTANCE + load, detuning)
    primary = -secondary * loop2 / (1j * mutual)
    loop1 = complex(RESISTANCE + SOURCE_RESISTANCE, detuning)
    source = primary * loop1 + 1j * mutual * secondary
    return Drive(load, secondary, primary, source)


def charge_current(source, battery, efficiency=0.9, frequency=FREQUENCY):
    """Charge current that a drive amplitude gives, by bisection on solve()."""
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(solve(battery, middle, efficiency, frequency).source) < abs(source):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def zero_scale(battery, charge, in_phase=IN_PHASE, frequency=FREQUENCY):
    """Drive scale at which the secondary's open-circuit EMF equals the back EMF."""
    drive = solve(battery, charge, frequency=frequency)
    mutual = 2 * math.pi * frequency * COUPLING * INDUCTANCE
    primary = abs(complex(RESISTANCE + SOURCE_RESISTANCE, reactance(frequency)))
    back = in_phase * 4 / math.pi * battery
    return back * primary / (mutual * abs(drive.source))


def capacitor_voltage(current, frequency=FREQUENCY):
    """Steady-state voltage phasor across a tank capacitor carrying current."""
    return current / (1j * 2 * math.pi * frequency * CAPACITANCE)


def phase_degrees(phasor):
    return math.degrees(cmath.phase(phasor))
