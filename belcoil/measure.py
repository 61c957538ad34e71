"""Figures of the receiver, transmitter and block benches."""

import numpy as np

from belcoil.waveform import MeasurementError, average, crossings, uniform

# Grid for products of waveforms with gate windows
STEP = 10e-12


def efficiency_pct(time, power_in, power_out, start, stop):
    """Output power over input power, each averaged over the same window."""
    supplied = average(time, power_in, start, stop)
    delivered = average(time, power_out, start, stop)
    if supplied <= 0:
        raise MeasurementError(f"input power is {supplied:g} W, not positive")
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
        forward, reverse = diode_charge(time, forward_current, gate, threshold, window)
        if forward <= 0:
            raise MeasurementError(f"no forward charge from {window[0]:g} s")
        share = 100 * reverse / forward
        worst = share if worst is None else max(worst, share)
    if worst is None:
        raise MeasurementError("no window to measure")
    return worst


def returned_pct(time, current, start, stop):
    """Charge flowing back out of the battery as a share of the charge delivered."""
    grid, samples = uniform(time, current, start, stop, STEP)
    delivered = float(np.trapezoid(np.clip(samples, 0, None), grid))
    returned = float(np.trapezoid(np.clip(-samples, 0, None), grid))
    if delivered <= 0:
        raise MeasurementError("no charge delivered to the battery")
    return 100 * returned / delivered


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


def dead_times(time, gate_n, gate_p, vbat, start, stop, margin=1.0):
    """Dead times of one leg, each off edge paired with the nearest on edge of the other switch.

    The NMOS is on above margin, the PMOS below vbat - margin. Negative is overlap.
    """
    n_on = crossings(time, gate_n, margin, "rise")
    n_off = crossings(time, gate_n, margin, "fall")
    p_on = crossings(time, gate_p, vbat - margin, "fall")
    p_off = crossings(time, gate_p, vbat - margin, "rise")
    result = []
    for offs, ons in ((n_off, p_on), (p_off, n_on)):
        if len(ons) == 0:
            raise MeasurementError("a switch never turns on")
        for edge in offs[(offs >= start) & (offs <= stop)]:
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


def overlap_time(time, gate_n, gate_p, vbat, start, stop, margin=1.0):
    """Time for which the NMOS and the PMOS of one leg are both on."""
    grid, drive_n = uniform(time, gate_n, start, stop, STEP)
    _, drive_p = uniform(time, gate_p, start, stop, STEP)
    _, supply = uniform(time, vbat, start, stop, STEP)
    both = (drive_n > margin) & (drive_p < supply - margin)
    return float(np.count_nonzero(both[:-1]) * (grid[1] - grid[0]))


def conduction_windows(time, current, start, stop):
    """Half cycles in which a diode's forward current is positive, each from its rise to its fall."""
    band = RINGING * float(np.max(np.abs(current)))
    rises = crossings(time, current, 0.0, "rise", band)
    falls = crossings(time, current, 0.0, "fall", band)
    windows = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise MeasurementError("no whole conduction half cycle in the window")
    return windows


def turn_off_lateness(time, gate, threshold, windows):
    """Gate fall below threshold after each current reversal; negative is early.

    The fall is searched from the start of the half cycle to half a half cycle
    after its end. A half cycle whose gate never falls there raises.
    """
    falls = crossings(time, gate, threshold, "fall")
    result = []
    for start, stop in windows:
        inside = falls[(falls > start) & (falls < stop + (stop - start) / 2)]
        if len(inside) == 0:
            raise MeasurementError(f"the gate does not fall after the reversal at {stop:g} s")
        result.append(float(inside[-1] - stop))
    return result


def input_delays(time, node, level, direction, gate, threshold, windows, span):
    """Times from the input crossing level to the gate's next crossing of threshold.

    direction "fall" times a turn-on (input falling, gate rising), "rise" a
    turn-off. The turn-on pairs the first input crossing in each half cycle
    with the gate's next rise; the turn-off pairs the gate's last fall with
    the input crossing just before it, looked for within span.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    inputs = crossings(time, node, level, direction)
    result = []
    if direction == "fall":
        gates = crossings(time, gate, threshold, "rise")
        for start, stop in windows:
            first = inputs[(inputs >= start - span) & (inputs < stop)]
            if len(first) == 0:
                continue
            after = gates[gates > first[0]]
            if len(after) and after[0] < stop:
                result.append(float(after[0] - first[0]))
        return result
    gates = crossings(time, gate, threshold, "fall")
    for start, stop in windows:
        off = gates[(gates > start) & (gates < stop + (stop - start) / 2)]
        if len(off) == 0:
            continue
        before = inputs[(inputs <= off[-1]) & (inputs > off[-1] - span)]
        if len(before):
            result.append(float(off[-1] - before[-1]))
    return result


def peak_resistance(time, voltage, current, windows):
    """Largest ratio of the switch drop to its current, each at the current's peak in a window."""
    result = None
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasurementError(f"no sample in the window from {start:g} s")
        index = np.nonzero(inside)[0][np.argmax(current[inside])]
        if current[index] <= 0:
            raise MeasurementError(f"no forward current in the window from {start:g} s")
        ratio = -float(voltage[index]) / float(current[index])
        result = ratio if result is None else max(result, ratio)
    return result
