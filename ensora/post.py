"""Figures of the whole-circuit benches, read from the waveforms that each deck leaves in $SIGNOFF_DIR."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, waveform

REFERENCE_HZ = 32e6
# The conversion bench sets window 2
WINDOW_PERIODS = 4
BOLTZMANN = 1.380649e-23
# Typical values: the series pair of 12 and 10 MIM units of 1.07 pF, and the bench sensor's capacitance.
SERIES_PAIR_FARADS = 12 * 10 / 22 * 1.07e-12
SENSOR_FARADS = 2e-12


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def corner(name):
    """The corner's supply or temperature, which the sign-off tool sets for every run."""
    if f"SIGNOFF_{name}" not in os.environ:
        raise measure.MeasureError(f"SIGNOFF_{name} is not set, so the corner is unknown")
    return float(os.environ[f"SIGNOFF_{name}"])


def enable_time(data, volts):
    rises = measure.crossings(data["time"], data["v(en)"], volts / 2, "rise")
    if len(rises) == 0:
        raise measure.MeasureError("EN never rises")
    return rises[0]


def steady_period(name, skip=2, count=3, columns=()):
    """Mean period of osc over count periods, after skipping the first skip periods from EN."""
    data = waveform.read(folder() / name, ["v(osc)", "v(en)", *columns])
    volts = data["v(en)"].max()
    start = enable_time(data, volts)
    edges = measure.crossings(data["time"], data["v(osc)"], volts / 2, "rise", hysteresis=0.1 * volts)
    edges = edges[edges > start]
    if len(edges) < skip + count + 1:
        raise measure.MeasureError(f"{name}: {len(edges)} rising edges of osc after EN, {skip + count + 1} needed")
    chosen = edges[skip:skip + count + 1]
    return (chosen[-1] - chosen[0]) / count, data, chosen


def wake():
    data = waveform.read(folder() / "wake.dat", ["v(osc)", "v(en)", "v(xcore.stk_a)", "v(xcore.stk_b)", "v(xcore.xphase.r)", "v(xcore.xphase.s)", "v(xcore.rst)"])
    volts = data["v(en)"].max()
    start = enable_time(data, volts)
    time = data["time"]
    error = measure.third_period_error_pct(time, data["v(osc)"], volts / 2, start, steady_from=5)
    edges = measure.crossings(time, data["v(osc)"], volts / 2, "rise", hysteresis=0.1 * volts)
    steady = np.diff(edges[edges > start])[4:].mean()
    released = measure.crossings(time, data["v(xcore.rst)"], volts / 2, "fall")
    if len(released) == 0:
        raise measure.MeasureError("the latch was never released")
    run = time > released[0]
    order = measure.alternation(time[run], data["v(xcore.stk_a)"][run], data["v(xcore.stk_b)"][run], volts / 2)
    overlap = measure.overlap_time(time[run], data["v(xcore.xphase.r)"][run], data["v(xcore.xphase.s)"][run], volts / 2)
    print(f"third_period_error_pct = {error:.6g}")
    print(f"frequency_mhz = {1e-6 / steady:.6g}")
    print(f"steady_period_us = {steady * 1e6:.6g}")
    print(f"first_halves_alternate = {int(order[:4] == 'ABAB' and 'AA' not in order and 'BB' not in order)}")
    print(f"set_reset_overlap_ns = {overlap * 1e9:.6g}")


def conversion():
    names = [f"v(code{bit})" for bit in range(20)]
    data = waveform.read(folder() / "conversion.dat", ["v(osc)", "v(en)", "v(valid)", "v(fault)", *names])
    volts = data["v(en)"].max()
    time = data["time"]
    rises = measure.crossings(time, data["v(en)"], volts / 2, "rise")
    falls = measure.crossings(time, data["v(en)"], volts / 2, "fall")
    if len(rises) == 0 or len(falls) == 0:
        raise measure.MeasureError("EN did not rise and fall again: the controller did not finish a conversion")
    valid = measure.crossings(time, data["v(valid)"], volts / 2, "rise")
    if len(valid) == 0 or data["v(fault)"][-1] > volts / 2:
        raise measure.MeasureError("the controller gave no valid code")
    code = sum(int(data[name][-1] > volts / 2) << bit for bit, name in enumerate(names))
    periods = WINDOW_PERIODS
    edges = measure.crossings(time, data["v(osc)"], volts / 2, "rise", hysteresis=0.1 * volts)
    edges = edges[(edges > rises[0]) & (edges < falls[0])]
    if len(edges) < periods + 3:
        raise measure.MeasureError(f"{len(edges)} rising edges of osc while EN was high, {periods + 3} needed")
    counted = edges[2:periods + 3]
    period = (counted[-1] - counted[0]) / periods
    print(f"code = {code}")
    print(f"period_us = {period * 1e6:.6g}")
    print(f"frequency_mhz = {1e-6 / period:.6g}")
    print(f"code_error_counts = {measure.code_error_counts(code, period, periods, REFERENCE_HZ):.6g}")


def linearity():
    resistances, periods = [], []
    for kilohms in (50, 100, 200):
        period, _, _ = steady_period(f"linearity_{kilohms}k.dat")
        resistances.append(kilohms * 1e3)
        periods.append(period)
        print(f"period_{kilohms}k_us = {period * 1e6:.6g}")
    print(f"nonlinearity_pct = {measure.nonlinearity_pct(resistances, periods):.6g}")


def two_runs(bench, first, second):
    """Steady periods of a bench's two runs, averaged over six periods each, as printed figures."""
    periods = []
    for name in (first, second):
        period, _, _ = steady_period(f"{bench}_{name}.dat", count=6)
        print(f"period_{name}_us = {period * 1e6:.6g}")
        periods.append(period)
    return periods


def supply_sweep():
    low, high = two_runs("supply", "low", "high")
    print(f"sensitivity_pct_per_v = {measure.supply_sensitivity_pct_per_volt(1.62, low, 1.98, high):.6g}")


def drift():
    cold, hot = two_runs("drift", "cold", "hot")
    print(f"tempco_ppm_per_c = {measure.tempco_ppm_per_c(-20, cold, 85, hot):.6g}")


def active():
    period, data, chosen = steady_period("active.dat", columns=["i(vsupply)"])
    current = -measure.mean_current(data["time"], data["i(vsupply)"], chosen[0], chosen[-1])
    volts = corner("VDD")
    print(f"supply_current_ua = {current * 1e6:.6g}")
    print(f"energy_per_cycle_pj = {measure.energy_per_cycle(volts, current, period) * 1e12:.6g}")


def powerdown():
    data = waveform.read(folder() / "powerdown.dat", ["i(vsupply)"])
    time = data["time"]
    current = -measure.mean_current(time, data["i(vsupply)"], time[-1] - 1e-6, time[-1])
    print(f"supply_current_na = {current * 1e9:.6g}")


def headroom():
    """Every node voltage, written by wrdata allv under bare node names."""
    data = waveform.read(folder() / "headroom.dat", ["en", "osc"])
    nodes = {f"v({name})": values for name, values in data.items() if name != "time"}
    worst, where = measure.excursion(nodes, corner("VDD"))
    print(f"excursion_v = {worst:.6g}")
    print(f"nodes_checked = {len(nodes)}")
    print(f"largest excursion at {where}", file=sys.stderr)


def printed(name):
    """A figure that the deck printed into its own log as 'name = number'."""
    log = folder() / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise measure.MeasureError(f"{log}: no line '{name} = number'")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{log}: '{name} = {found[-1]}' is not a number") from None


def jitter():
    """Threshold noise: the comparator's .noise figure, with kT/C of the sensor node and of the sampled boost pair."""
    period, data, chosen = steady_period("jitter.dat", columns=["v(xcore.ta)", "v(xcore.vref)"])
    time = data["time"]
    threshold = float(np.median(data["v(xcore.vref)"][time > chosen[0]]))
    inside = (time > chosen[0]) & (time < chosen[-1])
    # The half ends a few ns after the T node crosses, and its switches then move the node in steps, so the
    # slope is fitted over the 20 ns before each crossing, with 50 mV of hysteresis against re-crossings,
    # and the shallowest crossing is taken.
    found = measure.slopes(time[inside], data["v(xcore.ta)"][inside], threshold, "fall", window=20e-9, hysteresis=0.05, before=True)
    if len(found) == 0:
        raise measure.MeasureError("the T node never crosses the threshold while running")
    slope = found[np.argmin(np.abs(found))]
    kelvin = corner("TEMP") + 273.15
    node_capacitance = SERIES_PAIR_FARADS + SENSOR_FARADS
    thermal = np.sqrt(2 * BOLTZMANN * kelvin / node_capacitance)
    comparator = printed("comparator_noise_mv") * 1e-3
    total = np.hypot(comparator, thermal)
    print(f"threshold_slope_v_per_us = {slope * 1e-6:.6g}")
    print(f"comparator_noise_mv = {comparator * 1e3:.6g}")
    print(f"total_noise_mv = {total * 1e3:.6g}")
    print(f"period_jitter_pct = {measure.period_jitter_pct(total, slope, period):.6g}")


BENCHES = {"wake": wake, "conversion": conversion, "linearity": linearity, "supply": supply_sweep, "drift": drift,
           "active": active, "powerdown": powerdown, "headroom": headroom, "jitter": jitter}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ensora.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    BENCHES[parser.parse_args().bench]()


if __name__ == "__main__":
    main()
