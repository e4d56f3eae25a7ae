import numpy as np


class MeasureError(ValueError):
    pass


EDGES = ("rise", "fall")


def crossings(time, value, level, edge, hysteresis=0.0):
    """Interpolated times at which value passes level in the given direction.

    With hysteresis h, a crossing counts only after the value has been beyond level -/+ h on the other side,
    so noise at the level gives one crossing, not several."""
    if edge not in EDGES:
        raise MeasureError(f"edge is one of {EDGES}, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, at least 2")
    sign = 1.0 if edge == "rise" else -1.0
    shifted = sign * (value - level)
    found, armed = [], shifted[0] < -hysteresis if hysteresis else shifted[0] < 0
    for index in range(1, len(time)):
        if shifted[index] < -hysteresis:
            armed = True
        if armed and shifted[index - 1] < 0 <= shifted[index]:
            fraction = -shifted[index - 1] / (shifted[index] - shifted[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def periods(time, value, level, edge="rise", hysteresis=0.0):
    return np.diff(crossings(time, value, level, edge, hysteresis))


def mean_period(time, value, level, edge="rise", start=0.0, count=None, hysteresis=0.0):
    """Mean of count whole periods between crossings after start."""
    edges = crossings(time, value, level, edge, hysteresis)
    edges = edges[edges >= start]
    needed = 2 if count is None else count + 1
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} {edge} crossings after {start:g} s, {needed} needed")
    if count is not None:
        edges = edges[:needed]
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def slopes(time, value, level, edge, window, hysteresis=0.0, before=False):
    """dV/dt at each crossing, from a straight-line fit over +-window/2 around it.

    With before, the fit takes the window ending at the crossing, for a node that a circuit switches
    right after it crosses."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    found = []
    for moment in crossings(time, value, level, edge, hysteresis):
        if before:
            inside = (time >= moment - window) & (time <= moment)
        else:
            inside = np.abs(time - moment) <= window / 2
        if inside.sum() < 3:
            raise MeasureError(f"fewer than 3 points within {window:g} s of the crossing at {moment:g} s")
        found.append(np.polyfit(time[inside] - moment, value[inside], 1)[0])
    return np.array(found)


def period_jitter_pct(noise_rms_volts, slope_volts_per_second, period_seconds, crossings_per_period=2):
    """RMS period jitter as a share of the period, estimated from the threshold noise and the slope there.

    Each crossing moves by noise/|slope|, and the independent crossings of a period add in power.
    It is an estimate: ngspice has no periodic noise analysis."""
    if slope_volts_per_second == 0 or period_seconds <= 0 or noise_rms_volts < 0:
        raise MeasureError("jitter needs a non-zero slope, a positive period and a noise that is not negative")
    return np.sqrt(crossings_per_period) * noise_rms_volts / abs(slope_volts_per_second) / period_seconds * 100


def mean_current(time, current, start, stop):
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)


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


def supply_sensitivity_pct_per_volt(volts_a, period_a, volts_b, period_b):
    if volts_a == volts_b:
        raise MeasureError("two different supplies are needed")
    return abs(period_b - period_a) / ((period_a + period_b) / 2) / abs(volts_b - volts_a) * 100


def tempco_ppm_per_c(temperature_a, period_a, temperature_b, period_b):
    if temperature_a == temperature_b:
        raise MeasureError("two different temperatures are needed")
    return abs(period_b - period_a) / ((period_a + period_b) / 2) / abs(temperature_b - temperature_a) * 1e6


def third_period_error_pct(time, value, level, start, steady_from=6):
    """Third period after start against the mean of the periods from the steady_from-th on (counted from 1)."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges > start]
    if len(edges) < steady_from + 2:
        raise MeasureError(f"{len(edges)} rising edges after {start:g} s, {steady_from + 2} needed")
    spans = np.diff(edges)
    steady = spans[steady_from - 1:].mean()
    return abs(spans[2] - steady) / steady * 100


def settle_time(time, value, start, tolerance=0.01):
    """Time from start until the value stays within tolerance (a share) of its final value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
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


def alternation(time, a_active, b_active, level):
    """The halves in the order that they became active, as a string such as 'ABAB'."""
    events = [(moment, "A") for moment in crossings(time, a_active, level, "rise")]
    events += [(moment, "B") for moment in crossings(time, b_active, level, "rise")]
    return "".join(name for _, name in sorted(events))


def overlap_time(time, first, second, level):
    time = np.asarray(time, float)
    both = (np.asarray(first) > level) & (np.asarray(second) > level)
    return float(np.sum(np.diff(time) * both[:-1]))


def excursion(columns, high, low=0.0):
    """Largest distance of any voltage beyond the rails, and the column where it occurs."""
    worst, where = -np.inf, ""
    for name, values in columns.items():
        if not name.lower().startswith("v("):
            continue
        beyond = max(float(np.max(values)) - high, low - float(np.min(values)))
        if beyond > worst:
            worst, where = beyond, name
    if where == "":
        raise MeasureError("no voltage columns to judge")
    return worst, where


def code_error_counts(code, period_seconds, count_periods, reference_hz):
    return abs(code - count_periods * period_seconds * reference_hz)


def worst(values):
    """The value of largest magnitude; ties go to the first in sorted order, so input order does not matter."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(sorted(values), key=abs)
