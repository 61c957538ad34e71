"""Figures of the receiver, transmitter and block benches."""

import numpy as np

from belcoil.waveform import MeasurementError, average, crossings, integral, uniform

# Grid for products of waveforms with gate windows
STEP = 10e-12

# Gate drive taken as on, from the source's rail. Both levels pass about
# 15 nA/um at ff_hot (l = 0.5 um), where the thresholds at 1 uA/um are
# 0.76 V for the NMOS and 0.97 V for the PMOS.
ON_LEVEL = 0.5
ON_LEVEL_P = 0.65


def efficiency_pct(time, power_in, power_out, start, stop):
    """Output power over input power, each averaged over the same window."""
    supplied = average(time, power_in, start, stop)
    delivered = average(time, power_out, start, stop)
    if supplied <= 0:
        raise MeasurementError(f"input power is {supplied:g} W, not positive")
    return 100 * delivered / supplied


def battery_charge(time, current, voltage, capacitance, start, stop):
    """Mean current into a battery behind a decoupling capacitor, over a window.

    current feeds both, so the capacitor's change of charge is taken out of it.
    """
    if not capacitance >= 0:
        raise MeasurementError(f"decoupling capacitance is {capacitance:g} F, not zero or more")
    first, last = np.interp([start, stop], time, voltage)
    return (integral(time, current, start, stop) - capacitance * (last - first)) / (stop - start)


def battery_efficiency_pct(time, power_in, power_out, voltage, capacitance, start, stop):
    """Energy into a battery over the input energy, in percent, with the energy that the decoupling
    capacitor stored in the window taken out of the output."""
    if not capacitance >= 0:
        raise MeasurementError(f"decoupling capacitance is {capacitance:g} F, not zero or more")
    supplied = integral(time, power_in, start, stop)
    if supplied <= 0:
        raise MeasurementError(f"input energy is {supplied:g} J, not positive")
    first, last = np.interp([start, stop], time, voltage)
    delivered = integral(time, power_out, start, stop) - capacitance * (last ** 2 - first ** 2) / 2
    return 100 * delivered / supplied


# Zero crossings of the coil current ignore ringing within 10% of its peak
RINGING = 0.1


def half_cycles(time, current, start, stop, direction):
    """Windows between successive zero crossings of a coil current in one direction."""
    band = RINGING * float(np.max(np.abs(current)))
    edges = crossings(time, current, 0.0, direction, band)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasurementError(f"fewer than two {direction} crossings of the coil current")
    return list(zip(edges[:-1], edges[1:]))


def fundamental_half_cycles(time, current, frequency, start, stop, direction):
    """Windows between successive zero crossings, in one direction, of the current's fundamental.

    At light load the coil current rings between its pulses and crosses zero
    many times a half cycle, so the windows follow the fundamental instead.
    """
    grid, samples = uniform(time, current, start, stop, STEP)
    omega = 2 * np.pi * frequency
    cosine = float(np.trapezoid(samples * np.cos(omega * grid), grid))
    sine = float(np.trapezoid(samples * np.sin(omega * grid), grid))
    if np.hypot(cosine, sine) <= 0:
        raise MeasurementError("the current has no fundamental")
    # fundamental is A sin(omega t + phase)
    phase = np.arctan2(cosine, sine)
    offset = {"rise": 0.0, "fall": np.pi}.get(direction)
    if offset is None:
        raise MeasurementError(f"direction must be rise or fall, not {direction}")
    first = np.ceil((omega * start + phase - offset) / (2 * np.pi))
    edges = []
    k = first
    while True:
        edge = (2 * np.pi * k + offset - phase) / omega
        if edge > stop:
            break
        edges.append(edge)
        k += 1
    if len(edges) < 2:
        raise MeasurementError(f"fewer than two {direction} crossings of the fundamental")
    return list(zip(edges[:-1], edges[1:]))


def diode_charge(time, forward_current, gate, threshold, window):
    """Forward charge and reverse charge with the gate above threshold, in one window.

    forward_current is positive when the switch conducts as a diode should.
    """
    start, stop = window
    grid, current = uniform(time, forward_current, start, stop, STEP)
    _, drive = uniform(time, gate, start, stop, STEP)
    forward = np.clip(current, 0, None)
    backward = np.clip(-current, 0, None) * (drive > threshold)
    forward_charge = float(np.trapezoid(forward, grid))
    reverse_charge = float(np.trapezoid(backward, grid))
    return forward_charge, reverse_charge


def reverse_pct(time, forward_current, gate, threshold, windows):
    """Worst share of reverse to forward charge over the windows, in percent."""
    worst = None
    for window in windows:
        _, drive = uniform(time, gate, window[0], window[1], STEP)
        if not np.any(drive > threshold):
            raise MeasurementError(f"the gate is never on in the half cycle from {window[0]:g} s")
        forward, reverse = diode_charge(time, forward_current, gate, threshold, window)
        if forward <= 0:
            raise MeasurementError(f"no forward charge from {window[0]:g} s")
        share = 100 * reverse / forward
        worst = share if worst is None else max(worst, share)
    if worst is None:
        raise MeasurementError("no window to measure")
    return worst


def turn_off_lateness(time, forward_current, gate, threshold, windows):
    """Latest fall of the gate below threshold after the forward current's next fall through
    zero, over every gate pulse that rises in the windows. Negative when the gate falls first.

    At light load the current comes in bursts, and the zero that counts is the end of the burst
    in which the gate turned on. A gate that rises into reverse current counts from the end of
    the next forward lobe, and the reverse charge row judges the reverse current itself.
    """
    rises = crossings(time, gate, threshold, "rise")
    falls = crossings(time, gate, threshold, "fall")
    zeros = crossings(time, forward_current, 0.0, "fall")
    ups = crossings(time, forward_current, 0.0, "rise")
    worst = None
    for start, stop in windows:
        for rise in rises[(rises >= start) & (rises < stop)]:
            fall = falls[falls > rise]
            if not len(fall):
                raise MeasurementError(f"the gate that rose at {rise:g} s never falls")
            # a gate that turns on into reverse current waits for the next forward lobe
            lobe = rise
            if np.interp(rise, time, forward_current) <= 0:
                forward = ups[ups >= rise]
                lobe = forward[0] if len(forward) else np.inf
            zero = zeros[zeros >= lobe]
            if not len(zero):
                raise MeasurementError(f"the current never falls through zero after {rise:g} s")
            lateness = fall[0] - zero[0]
            worst = lateness if worst is None else max(worst, lateness)
    if worst is None:
        raise MeasurementError("no gate pulse in the windows")
    return worst


def returned_pct(time, current, start, stop):
    """Charge flowing back out of the battery as a share of the charge delivered."""
    grid, samples = uniform(time, current, start, stop, STEP)
    delivered = float(np.trapezoid(np.clip(samples, 0, None), grid))
    returned = float(np.trapezoid(np.clip(-samples, 0, None), grid))
    if delivered <= 0:
        raise MeasurementError("no charge delivered to the battery")
    return 100 * returned / delivered


def pmos_return_pct(time, battery, pmos_drains, start, stop):
    """Charge returned from the battery through the PMOS channels, as a share of the net charge
    delivered. pmos_drains is each power PMOS's drain current, positive from its AC node into
    VBAT, so its negative part is reverse current through the channel."""
    grid, into_battery = uniform(time, battery, start, stop, STEP)
    delivered = float(np.trapezoid(into_battery, grid))
    if delivered <= 0:
        raise MeasurementError("no net charge delivered to the battery")
    returned = 0.0
    for drain in pmos_drains:
        samples = uniform(time, drain, start, stop, STEP)[1]
        returned += float(np.trapezoid(np.clip(-samples, 0, None), grid))
    return 100 * returned / delivered


def conduction_losses(time, icoil, ac1, ac2, vbat, pmos1, pmos2, start, stop):
    """Mean loss of the low side of both AC nodes and of both PMOS, in W. icoil leaves AC1 into the
    coil and the PMOS currents run from their AC nodes into VBAT. The low side's current follows
    from the other currents at its node: the NMOS with its body diode, the node's capacitance,
    whose product with the node voltage averages to zero over whole cycles, and the coupling
    switch into the other PMOS gate."""
    nmos1 = -icoil - pmos1
    nmos2 = icoil - pmos2
    nmos = average(time, ac1 * nmos1 + ac2 * nmos2, start, stop)
    pmos = average(time, (ac1 - vbat) * pmos1 + (ac2 - vbat) * pmos2, start, stop)
    return nmos, pmos


def pulse_counts(time, gate, level, windows):
    """Rising crossings of the gate through level (a number or a waveform) in each window."""
    rises = crossings(time, gate - level, 0.0, "rise")
    return [int(np.count_nonzero((rises >= start) & (rises < stop))) for start, stop in windows]


def pulse_faults(counts):
    """Windows without exactly one gate pulse."""
    if not counts:
        raise MeasurementError("no window to count gate pulses in")
    return sum(1 for count in counts if count != 1)


def mean_current(time, current, start, stop):
    return average(time, current, start, stop)


def settle_time(time, values, final, tolerance, start):
    """Time after start at which values last enter the band final +- tolerance."""
    if start < time[0] or start > time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the data")
    outside = np.abs(values - final) > tolerance
    later = time >= start
    if not np.any(later):
        raise MeasurementError("no data after the start")
    if outside[-1]:
        raise MeasurementError("the waveform does not settle within the run")
    last_out = np.nonzero(outside & later)[0]
    if len(last_out) == 0:
        return 0.0
    return float(time[last_out[-1] + 1] - start)


def dead_times(time, gate_n, gate_p, vbat, start, stop, margin=ON_LEVEL, margin_p=ON_LEVEL_P):
    """Dead times of one leg, each off edge paired with the nearest on edge of the other switch.

    The NMOS is on above margin, the PMOS below vbat - margin_p. Negative is overlap.
    """
    n_on = crossings(time, gate_n, margin, "rise")
    n_off = crossings(time, gate_n, margin, "fall")
    p_on = crossings(time, gate_p, vbat - margin_p, "fall")
    p_off = crossings(time, gate_p, vbat - margin_p, "rise")
    result = []
    for offs, ons in ((n_off, p_on), (p_off, n_on)):
        if len(ons) == 0:
            raise MeasurementError("a switch never turns on")
        # an edge with no on edge on both sides is cut by the data's ends
        inside = (offs >= start) & (offs <= stop) & (offs > ons[0]) & (offs < ons[-1])
        for edge in offs[inside]:
            nearest = ons[np.argmin(np.abs(ons - edge))]
            result.append(float(nearest - edge))
    if not result:
        raise MeasurementError("no switching edge in the window")
    return result


def active_start(time, gate1, gate2, level, windows1, windows2, sustain=4):
    """First gate rise from which every later half cycle has a pulse.

    Each diode's windows are taken in time order; the run must hold at least
    sustain such half cycles after that point.
    """
    marked = []
    for gate, windows in ((gate1, windows1), (gate2, windows2)):
        rises = crossings(time, gate - level, 0.0, "rise")
        for start, stop in windows:
            inside = rises[(rises >= start) & (rises < stop)]
            marked.append((start, len(inside), inside[0] if len(inside) else None))
    marked.sort()
    first = None
    for start, count, rise in marked:
        if count == 0:
            first = None
        elif first is None:
            first = (start, rise)
    if first is None:
        raise MeasurementError("rectification never becomes active")
    later = sum(1 for start, _, _ in marked if start >= first[0])
    if later < sustain:
        raise MeasurementError(f"only {later} active half cycles before the end of the run")
    return first[1]


def overlap_time(time, gate_n, gate_p, vbat, start, stop, margin=ON_LEVEL, margin_p=ON_LEVEL_P):
    """Time for which the NMOS and the PMOS of one leg are both on.

    A switch that never turns on in the window cannot show an overlap, so it fails.
    """
    grid, drive_n = uniform(time, gate_n, start, stop, STEP)
    _, drive_p = uniform(time, gate_p, start, stop, STEP)
    _, supply = uniform(time, vbat, start, stop, STEP)
    n_on = drive_n > margin
    p_on = drive_p < supply - margin_p
    if not np.any(n_on):
        raise MeasurementError("the NMOS never turns on in the window")
    if not np.any(p_on):
        raise MeasurementError("the PMOS never turns on in the window")
    both = n_on & p_on
    return float(np.count_nonzero(both[:-1]) * (grid[1] - grid[0]))
