"""Charge current of the maximum-current charging mode in closed form.

The equations are those of Section III of "A Reconfigurable Bidirectional
Wireless Power Transceiver for Battery-to-Battery Wireless Charging": the
charge current is taken as I_CHG = a t + b (equation 7), with the decay a
from equation 12 and the initial current b from equation 13.

V_PA is the amplitude of the transmitter's square wave, whose fundamental
4 V_PA / pi drives the primary tank; with the rectifier's 2 / pi this gives
the 8 / pi^2 of equations 11 to 13. The link is two identical series tanks
at their resonance, each with L, C and R_S, coupled by k.
"""

import math


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value:g}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value:g}")
    return value


def _fraction(name, value):
    value = _number(name, value)
    if not 0 < value <= 1:
        raise ValueError(f"{name} must lie in (0, 1], not {value:g}")
    return value


def _link(inductance, capacitance, resistance, coupling):
    return (_positive("L", inductance), _positive("C", capacitance),
            _not_negative("R_S", resistance), _fraction("k", coupling))


def reflected(inductance, capacitance, coupling):
    """k^2 L / C, which is (w M)^2 at the resonance, in Ohm^2."""
    return coupling ** 2 * inductance / capacitance


def i0(v_pa, inductance, capacitance, resistance, coupling):
    """I0 under equation 12: 8/pi^2 k sqrt(L/C) V_PA / (R_S^2 + k^2 L/C), in A.

    It is the charge current into a battery at 0 V.
    """
    v_pa = _positive("V_PA", v_pa)
    inductance, capacitance, resistance, coupling = _link(inductance, capacitance, resistance, coupling)
    x = reflected(inductance, capacitance, coupling)
    return 8 / math.pi ** 2 * coupling * math.sqrt(inductance / capacitance) / (resistance ** 2 + x) * v_pa


def droop(inductance, capacitance, resistance, coupling, eta, beta):
    """8/pi^2 R_S / (eta_RECT beta (R_S^2 + k^2 L/C)), in S.

    The factor common to equations 12 and 13: the linearised charge current
    falls by I0 times this conductance times the battery's V / I_CHG.
    """
    inductance, capacitance, resistance, coupling = _link(inductance, capacitance, resistance, coupling)
    eta = _fraction("eta_RECT", eta)
    beta = _positive("beta", beta)
    x = reflected(inductance, capacitance, coupling)
    return 8 / (math.pi ** 2 * eta * beta) * resistance / (resistance ** 2 + x)


def decay(v_pa, inductance, capacitance, resistance, coupling, c_bat, eta, beta=1.0):
    """a of equation 12: -8/(pi^2 eta beta) I0 R_S / ((R_S^2 + k^2 L/C) C_BAT), in A/s."""
    c_bat = _positive("C_BAT", c_bat)
    current = i0(v_pa, inductance, capacitance, resistance, coupling)
    return -droop(inductance, capacitance, resistance, coupling, eta, beta) * current / c_bat


def initial_current(v_pa, inductance, capacitance, resistance, coupling, v0, eta, beta=1.0):
    """b of equation 13: I0/2 + sqrt(I0^2/4 - 8/(pi^2 eta beta) I0 R_S V0 / (R_S^2 + k^2 L/C)), in A."""
    v0 = _not_negative("V0", v0)
    current = i0(v_pa, inductance, capacitance, resistance, coupling)
    square = current ** 2 / 4
    load = droop(inductance, capacitance, resistance, coupling, eta, beta) * current * v0

    # The load term is the first order of 1 / (1 + R_S Z_LOAD / (R_S^2 + k^2 L/C)),
    # so a negative root means V0 is too high for the expansion, not a small b.
    if load > square:
        raise ValueError(f"equation 13 has a negative root: I0^2/4 = {square:.6g} A^2 is below the "
                         f"load term {load:.6g} A^2 at V0 = {v0:g} V")
    return current / 2 + math.sqrt(square - load)


def charge_current(time, v_pa, inductance, capacitance, resistance, coupling, c_bat, v0, eta, beta=1.0):
    """I_CHG = a t + b of equation 7, in A, t in s from the start of the charge."""
    time = _not_negative("t", time)
    a = decay(v_pa, inductance, capacitance, resistance, coupling, c_bat, eta, beta)
    b = initial_current(v_pa, inductance, capacitance, resistance, coupling, v0, eta, beta)
    return a * time + b
