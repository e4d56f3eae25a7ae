import math

import numpy as np


class MeasureError(ValueError):
    pass


EDGES = ("rise", "fall")


def finite(name, value):
    """The value as a float, or an error naming it if it is not a finite number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return value


def _record(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not increase strictly")
    return time, value


def _transitions(time, value, level, hysteresis):
    """Alternating (time, +1 or -1) where the signal passes level and goes on beyond the hysteresis band."""
    above = value > level
    changed = np.where(above[1:] != above[:-1])[0] + 1
    fraction = (level - value[changed - 1]) / (value[changed] - value[changed - 1])
    moments = time[changed - 1] + fraction * (time[changed] - time[changed - 1])

    # The first sample outside the band sets the state, and each later change of side is a transition.
    band = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
    outside = np.where(band != 0)[0]
    switches = outside[1:][band[outside[1:]] != band[outside[:-1]]]
    latest = np.searchsorted(changed, switches, side="right") - 1
    return [(float(moments[crossing]), int(band[index])) for index, crossing in zip(switches, latest)]


def _without_pulses(transitions, min_width):
    transitions = list(transitions)
    while len(transitions) > 1:
        widths = np.diff([moment for moment, _ in transitions])
        narrowest = int(np.argmin(widths))
        if widths[narrowest] >= min_width:
            break
        del transitions[narrowest:narrowest + 2]
    return transitions


def edges(time, value, level, edge="rise", hysteresis=0.0, min_width=0.0):
    """Interpolated times at which a signal passes level in the given direction.

    Between two edges the signal must go beyond level -/+ hysteresis, so noise at the level gives one edge.
    A pulse narrower than min_width, high or low, is not a pulse: both of its edges are dropped."""
    if edge not in EDGES:
        raise MeasureError(f"edge is one of {EDGES}, not {edge!r}")
    if hysteresis < 0 or min_width < 0:
        raise MeasureError("hysteresis and min_width cannot be negative")
    time, value = _record(time, value)
    wanted = 1 if edge == "rise" else -1
    kept = _without_pulses(_transitions(time, value, level, hysteresis), min_width)
    return np.array([moment for moment, direction in kept if direction == wanted])


def require(found, needed, what):
    """The found edges, if there are at least needed of them."""
    if len(found) < needed:
        raise MeasureError(f"{len(found)} {what}, {needed} needed")
    return found


def sample(time, value, moments):
    """The record's values at moments inside it, interpolated."""
    time, value = _record(time, value)
    moments = np.atleast_1d(np.asarray(moments, float))
    if moments.size == 0 or not np.all(np.isfinite(moments)):
        raise MeasureError("the moments to sample at are missing or not finite")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasureError(f"moments {moments.min():g} to {moments.max():g} s lie outside the record {time[0]:g} to {time[-1]:g} s")
    return np.interp(moments, time, value)


def mean_period(rises, skip, count):
    """Mean of count whole periods between rising edges, after skipping the first skip periods."""
    chosen = require(rises, skip + count + 1, "rising edges")[skip:skip + count + 1]
    return (chosen[-1] - chosen[0]) / count


def settled_period(rises, skip, count, tolerance):
    """Mean period as mean_period, once the first and second halves of the window agree within tolerance (a share)."""
    if count < 4:
        raise MeasureError("a settled period needs at least 4 periods, to compare two halves")
    period = mean_period(rises, skip, count)
    spans = np.diff(rises[skip:skip + count + 1])
    half = count // 2
    early, late = spans[:half].mean(), spans[-half:].mean()
    if abs(late - early) > tolerance * period:
        raise MeasureError(f"the period is still moving: {early * 1e9:.4f} ns, then {late * 1e9:.4f} ns")
    return period


def third_period_error_pct(rises, steady_from=5, steady_count=3):
    """Third period against the mean of the periods from the steady_from-th on, counted from 1.

    The first period runs from rises[0] to rises[1]."""
    spans = np.diff(require(rises, steady_from + steady_count, "rising edges"))
    steady = spans[steady_from - 1:].mean()
    return abs(spans[2] - steady) / steady * 100


def slopes(time, value, level, edge, window, hysteresis=0.0, before=False):
    """dV/dt at each crossing, from a straight-line fit over +-window/2 around it.

    With before, the fit takes the window ending at the crossing, for a node that a circuit switches
    right after it crosses."""
    time, value = _record(time, value)
    found = []
    for moment in edges(time, value, level, edge, hysteresis):
        if before:
            inside = (time >= moment - window) & (time <= moment)
        else:
            inside = np.abs(time - moment) <= window / 2
        if inside.sum() < 3:
            raise MeasureError(f"fewer than 3 points within {window:g} s of the crossing at {moment:g} s")
        found.append(np.polyfit(time[inside] - moment, value[inside], 1)[0])
    return np.array(found)


def slopes_before(time, value, moments, window):
    """dV/dt from a straight-line fit over the window that ends at each moment."""
    time, value = _record(time, value)
    found = []
    for moment in moments:
        inside = (time >= moment - window) & (time <= moment)
        if inside.sum() < 3:
            raise MeasureError(f"fewer than 3 points within {window:g} s before {moment:g} s")
        found.append(np.polyfit(time[inside] - moment, value[inside], 1)[0])
    return np.array(found)


def shallowest(values):
    """The value of smallest magnitude."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    return float(values[np.argmin(np.abs(values))])


def period_jitter_pct(noise_rms_volts, slope_volts_per_second, period_seconds, crossings_per_period=2):
    """RMS period jitter as a share of the period, estimated from the threshold noise and the slope there.

    Each crossing moves by noise/|slope|, and the independent crossings of a period add in power.
    It is an estimate: ngspice has no periodic noise analysis."""
    noise = finite("the threshold noise", noise_rms_volts)
    slope = finite("the threshold slope", slope_volts_per_second)
    period = finite("the period", period_seconds)
    if noise < 0:
        raise MeasureError(f"the threshold noise is {noise:g} V, and a noise cannot be negative")
    if slope == 0 or period <= 0:
        raise MeasureError("jitter needs a non-zero slope and a positive period")
    return math.sqrt(crossings_per_period) * noise / abs(slope) / period * 100


def mean_current(time, current, start, stop):
    time, current = _record(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def energy_per_cycle(volts, current, period):
    return volts * current * period


def nonlinearity_pct(resistances, periods_seconds):
    """Worst departure of the period from its least-squares line, as a share of the line."""
    resistances, periods_seconds = np.asarray(resistances, float), np.asarray(periods_seconds, float)
    if len(resistances) < 3 or len(resistances) != len(periods_seconds):
        raise MeasureError("a line fit to judge needs three or more points, one period for each resistance")
    slope, offset = np.polyfit(resistances, periods_seconds, 1)
    line = slope * resistances + offset
    return float(np.max(np.abs(periods_seconds - line) / line) * 100)


def _relative_slope(name, x_a, period_a, x_b, period_b):
    x_a, x_b = finite(name, x_a), finite(name, x_b)
    period_a, period_b = finite("a period", period_a), finite("a period", period_b)
    if period_a <= 0 or period_b <= 0:
        raise MeasureError("periods must be positive")
    if x_a == x_b:
        raise MeasureError(f"two different values of the {name} are needed")
    return abs(period_b - period_a) / ((period_a + period_b) / 2) / abs(x_b - x_a)


def supply_sensitivity_pct_per_volt(volts_a, period_a, volts_b, period_b):
    return _relative_slope("supply", volts_a, period_a, volts_b, period_b) * 100


def tempco_ppm_per_c(temperature_a, period_a, temperature_b, period_b):
    return _relative_slope("temperature", temperature_a, period_a, temperature_b, period_b) * 1e6


def settle_time(time, value, start, tolerance=0.01):
    """Time from start until the value stays within tolerance (a share) of its final value."""
    time, value = _record(time, value)
    final = value[-1]
    if final == 0:
        raise MeasureError("a final value of 0 has no relative tolerance")
    outside = np.where((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last + 1] > time[-1] - 0.1 * (time[-1] - start):
        raise MeasureError("the value is still moving in the last tenth of the record, so it has not been seen to settle")
    return time[last + 1] - start


def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    below = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through 1 in the swept range")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logs = np.log10(frequency[index:index + 2])
    fraction = (0 - np.log10(magnitude[index])) / (np.log10(magnitude[index + 1]) - np.log10(magnitude[index]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    unity = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    return 180 + crossing_phase, unity


def integrated_noise(frequency, spectrum, start, stop):
    """RMS volts over a band from a spectral density in V/sqrt(Hz)."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    inside = (frequency >= start) & (frequency <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than 2 points between {start:g} and {stop:g} Hz")
    return float(np.sqrt(np.trapezoid(spectrum[inside] ** 2, frequency[inside])))


def last_time_both_low(time, first, second, level, before):
    """The last sample before a moment at which both signals were below level."""
    time = np.asarray(time, float)
    both = (np.asarray(first) < level) & (np.asarray(second) < level) & (time < before)
    if not both.any():
        raise MeasureError(f"the two signals are never both low before {before:g} s")
    return float(time[np.where(both)[0][-1]])


def half_order(a_rises, b_rises):
    """The halves in the order that they became active, as a string such as 'ABAB'."""
    events = sorted([(moment, "A") for moment in a_rises] + [(moment, "B") for moment in b_rises])
    return "".join(name for _, name in events)


def alternates(order, count=4):
    """1 if the first count halves alternate starting with A and no half follows itself anywhere, else 0."""
    expected = "AB" * (count // 2) + "A" * (count % 2)
    return int(order[:count] == expected and "AA" not in order and "BB" not in order)


def _intervals_above(time, value, level):
    """Intervals in which a signal is above level, from its interpolated crossings."""
    time, value = _record(time, value)
    starts = list(edges(time, value, level, "rise"))
    stops = list(edges(time, value, level, "fall"))
    if value[0] > level:
        starts.insert(0, time[0])
    if value[-1] > level:
        stops.append(time[-1])
    if len(starts) != len(stops):
        raise MeasureError("rises and falls do not pair up")
    return list(zip(starts, stops))


def overlap_time(time, first, second, level):
    """Total time during which both signals are above level."""
    total = 0.0
    for start_a, stop_a in _intervals_above(time, first, level):
        for start_b, stop_b in _intervals_above(time, second, level):
            total += max(0.0, min(stop_a, stop_b) - max(start_a, start_b))
    return total


def switch_drive(volts, nmos=None, pmos=None):
    """How far a switch's gates turn it on, as a fraction of the supply: its NMOS gate, or VDDA less its PMOS gate."""
    if nmos is None and pmos is None:
        raise MeasureError("a switch needs an NMOS or a PMOS gate")
    parts = []
    if nmos is not None:
        parts.append(np.asarray(nmos, float) / volts)
    if pmos is not None:
        parts.append(1 - np.asarray(pmos, float) / volts)
    return np.maximum.reduce(parts)


def separation(time, first, second, level):
    """Smallest time between an interval in which one signal is above level and one in which the other is.

    Negative where the two overlap, by the depth of the deepest overlap."""
    first_on, second_on = _intervals_above(time, first, level), _intervals_above(time, second, level)
    if not first_on or not second_on:
        raise MeasureError("a signal is never above the level")
    return min(max(start_b - stop_a, start_a - stop_b) for start_a, stop_a in first_on for start_b, stop_b in second_on)


def excursion(columns, high, low=0.0):
    """Largest distance of any voltage beyond the rails, and the column where it occurs."""
    worst, where = -np.inf, ""
    for name, values in columns.items():
        if not name.lower().startswith("v("):
            continue
        values = np.asarray(values, float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} is empty or not finite")
        beyond = max(float(np.max(values)) - high, low - float(np.min(values)))
        if beyond > worst:
            worst, where = beyond, name
    if where == "":
        raise MeasureError("no voltage columns to judge")
    return worst, where


def ended_on_flag(time, flag, fault, valid, released, stopped, end, level, hysteresis=0.0, settle=10e-9):
    """1 if a conversion ended on the core's flag, else 0.

    The flag must be low as the latch is released and rise after that and before EN falls, and from settle
    after EN's fall to settle before end, fault must be high and valid low. The controller clears fault as EN
    rises again, so end may be that rise."""
    time, flag = _record(time, flag)
    faulted = ended_with_fault(time, fault, valid, stopped, end, level, settle)
    if not time[0] <= released < stopped:
        raise MeasureError(f"release {released:g} s and EN's fall {stopped:g} s are out of order or outside the record")
    during = (time >= released) & (time <= stopped)
    if during.sum() < 2:
        raise MeasureError("too few samples between the release and EN's fall")
    low_at_release = sample(time, flag, released)[0] < level
    rose = len(edges(time[during], flag[during], level, "rise", hysteresis)) > 0
    return int(low_at_release and rose and faulted == 1)


def ended_with_fault(time, fault, valid, stopped, end, level, settle=10e-9):
    """1 if fault was high and valid low from settle after EN's fall to settle before end, whatever set it, else 0."""
    time, fault = _record(time, fault)
    _, valid = _record(time, valid)
    if not (time[0] <= stopped < stopped + settle < end - settle and end <= time[-1]):
        raise MeasureError(f"EN's fall {stopped:g} s and end {end:g} s are out of order or outside the record")
    after = (time >= stopped + settle) & (time <= end - settle)
    if after.sum() < 2:
        raise MeasureError("too few samples after EN's fall")
    return int(fault[after].min() > level and valid[after].max() < level)


def code_error_counts(code, period_seconds, count_periods, reference_hz):
    return abs(code - count_periods * period_seconds * reference_hz)
