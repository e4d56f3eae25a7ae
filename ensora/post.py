"""Figures of the whole-circuit benches, read from the records that each deck leaves in $SIGNOFF_DIR."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ready, waveform, zeroing

REFERENCE_HZ = 32e6
# The conversion bench sets window 2
WINDOW_PERIODS = 4
BOLTZMANN = 1.380649e-23
# An open first and second stage give hundreds; a closed zeroing loop gives about one
MINIMUM_DECISION_GAIN = 50
DECISION_LEAD = 10e-9
SLOPE_WINDOW = 20e-9
# Typical values: the series pair of 12 and 10 MIM units of 1.07 pF, and the bench sensor's capacitance.
SERIES_PAIR_FARADS = 12 * 10 / 22 * 1.07e-12
SENSOR_FARADS = 2e-12
# An osc pulse narrower than this is not a period. The shortest half, with the sensor shorted at the fast
# corner, lasts the logic's ready time, about 41 ns, and osc stays low through the wake pulse.
SHORTEST_PULSE = 30e-9
SUPPLY_TOLERANCE_VOLTS = 1e-3
TEMPERATURE_TOLERANCE = 0.01
# The supply and drift benches take their figure from periods that agree this closely, half window to half window.
SETTLED_SHARE = 1e-4
LOW_SUPPLY, HIGH_SUPPLY = 1.62, 1.98
COLD, HOT = -20.0, 85.0
ANALYSES = ("tran", "op", "dc", "ac", "noise", "tf", "pz", "sens", "disto")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def corner(name):
    """The corner's supply or temperature, which the sign-off tool sets for every run."""
    if f"SIGNOFF_{name}" not in os.environ:
        raise measure.MeasureError(f"SIGNOFF_{name} is not set, so the corner is unknown")
    return measure.finite(f"SIGNOFF_{name}", os.environ[f"SIGNOFF_{name}"])


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise measure.MeasureError(f"{word!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _text(name):
    path = folder() / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def deck():
    """The analyses of the deck as it ran, in order, and for each record the analysis that wrote it."""
    control = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", _text("run.sp"))
    if not control:
        raise measure.MeasureError("run.sp has no .control section")
    analyses, records, blocks = [], {}, []
    for line in control.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == "foreach":
            blocks.append(len(words) - 2)
        elif command in ("if", "while", "repeat", "dowhile"):
            blocks.append(None)
        elif command == "end":
            if not blocks:
                raise measure.MeasureError("run.sp has an 'end' with no block open")
            blocks.pop()
        elif command in ANALYSES:
            if None in blocks:
                raise measure.MeasureError(f"run.sp runs {command} inside a condition, so its analyses cannot be counted")
            stop = spice_number(words[2]) if command == "tran" else None
            analyses.extend([(command, stop)] * int(np.prod(blocks or [1])))
        elif command == "wrdata":
            if not analyses:
                raise measure.MeasureError(f"run.sp writes {words[1]} before any analysis")
            records[words[1]] = len(analyses) - 1
    return analyses, records


def temperatures():
    """The temperature of each analysis, from the simulator's log."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", _text("run.log"))
    analyses, _ = deck()
    if len(found) != len(analyses):
        raise measure.MeasureError(f"run.log reports {len(found)} analyses, and run.sp runs {len(analyses)}")
    return [measure.finite("a temperature in run.log", value) for value in found]


def _check_temperature(found, intended, what):
    if abs(found - intended) > TEMPERATURE_TOLERANCE:
        raise measure.MeasureError(f"{what} ran at {found:g} C, not {intended:g} C")
    return found


def temperature_of(name, intended):
    """The temperature at which a record's analysis ran, which must be the intended one."""
    _, records = deck()
    return _check_temperature(temperatures()[records[name]], intended, name)


def check_temperature(intended):
    """Every analysis must have run at the intended temperature."""
    for found in temperatures():
        _check_temperature(found, intended, "an analysis")
    return intended


def check_log():
    """Initial conditions on a node that the circuit no longer has are only a warning to ngspice."""
    lost = re.findall(r"IC on non-existent node - (\S+)", _text("run.log"))
    if lost:
        raise measure.MeasureError(f"initial conditions name nodes that do not exist: {', '.join(sorted(set(lost)))}")


def record(name, columns):
    """A record written by the deck, which must reach the stop time of the analysis that wrote it."""
    analyses, records = deck()
    if name not in records:
        raise measure.MeasureError(f"run.sp writes no record {name}")
    kind, stop = analyses[records[name]]
    data = waveform.read(folder() / name, columns)
    if kind == "tran" and data["time"][-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"{name} stops at {data['time'][-1]:g} s, before the deck's stop time {stop:g} s")
    return data


def supply(data, intended, name="v(supply)"):
    """The supply that ran, from the record, which must be the intended one throughout."""
    values = data[name]
    if np.max(np.abs(values - intended)) > SUPPLY_TOLERANCE_VOLTS:
        raise measure.MeasureError(f"the supply ran from {values.min():.4g} to {values.max():.4g} V, not at {intended:g} V")
    return float(np.mean(values))


def enable(data, volts, rises, falls, name="v(en)"):
    """EN's edges, which must be as many as the deck drives, and its level where it is held."""
    time, value = data["time"], data[name]
    found = [measure.edges(time, value, volts / 2, edge, 0.1 * volts) for edge in ("rise", "fall")]
    if (len(found[0]), len(found[1])) != (rises, falls):
        raise measure.MeasureError(f"EN rose {len(found[0])} and fell {len(found[1])} times, and the deck drives {rises} and {falls}")
    if rises == falls == 0:
        held = value[0] > volts / 2
        if held and value.min() < 0.9 * volts or not held and value.max() > 0.1 * volts:
            raise measure.MeasureError("EN left the level at which the deck holds it")
    return found


def release(data, volts, after):
    """The moment the latch is released, when rst falls after EN has risen."""
    falls = measure.edges(data["time"], data["v(xcore.rst)"], volts / 2, "fall", 0.1 * volts)
    falls = falls[falls > after]
    if len(falls) != 1:
        raise measure.MeasureError(f"rst fell {len(falls)} times after EN rose, and once is expected")
    return falls[0]


def osc_rises(data, volts, after, needed):
    """True rising edges of osc after a moment: found with hysteresis, pulses under SHORTEST_PULSE removed, and counted."""
    found = measure.edges(data["time"], data["v(osc)"], volts / 2, "rise", 0.1 * volts, SHORTEST_PULSE)
    return measure.require(found[found > after], needed, f"rising edges of osc after {after * 1e6:.4g} us")


# Each switch of a half by its gate nets, NMOS then PMOS, and the pairs that must never conduct together
SWITCHES = {
    "gnd": ("gnd_{h}", None),
    "stack": ("stk_{h}", "stk_{h}_b"),
    "share": ("shr_{h}", "shr_{h}_b"),
    "settle": ("settle_{h}", "settle_{h}_b"),
    "sns": ("con_{h}", "con_{h}_b"),
    "charge": (None, "chg_{h}_b"),
    "clear": ("clr_{h}", None),
}
EXCLUSIVE = {
    "gnd_stack": [("gnd", "stack")],
    "sns_gnd": [("sns", "gnd")],
    "share_stack": [("share", "stack"), ("settle", "stack")],
    "charge_share": [("charge", "share"), ("charge", "settle"), ("clear", "share"), ("clear", "settle")],
}
# A switch counts as on from a tenth of the supply of gate drive, below any threshold of the kit.
SWITCH_ON = 0.1


def switch_columns():
    return [f"v(xcore.{net.format(h=half)})" for half in "ab" for gates in SWITCHES.values() for net in gates if net]


def switch_overlaps(data, volts, start):
    """Overlap of every pair of switches that must not conduct together, after start, and the smallest break.

    The wake bench starts it at the release: before it both halves run their wake pulse with every plate
    at VSSA, and power-down clears T through SHARE and the clear switch together on purpose."""
    run = data["time"] > start
    time = data["time"][run]

    def drive(name, half):
        nmos, pmos = (data[f"v(xcore.{net.format(h=half)})"][run] if net else None for net in SWITCHES[name])
        return measure.switch_drive(volts, nmos, pmos)

    pairs = {kind: [(drive(first, half), drive(second, half)) for first, second in names for half in "ab"]
             for kind, names in EXCLUSIVE.items()}
    pairs["sns_sns"] = [(drive("sns", "a"), drive("sns", "b"))]
    figures = {f"overlap_{kind}_ns": 1e9 * max(measure.overlap_time(time, *pair, SWITCH_ON) for pair in found)
               for kind, found in pairs.items()}
    figures["smallest_break_ns"] = 1e9 * min(measure.separation(time, *pair, SWITCH_ON)
                                             for found in pairs.values() for pair in found)
    return figures


def woken(name, columns=(), skip=1, count=3):
    """Mean period over count periods, skipping skip periods from the first true rising edge after the release.

    The first period is already steady, as the wake bench shows; one is skipped all the same."""
    data = record(name, ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)", *columns])
    volts = supply(data, corner("VDD"))
    (rise,), _ = enable(data, volts, 1, 0)
    rises = osc_rises(data, volts, release(data, volts, rise), skip + count + 1)
    chosen = rises[skip:skip + count + 1]
    return measure.mean_period(rises, skip, count), data, volts, chosen


# Each half's records for its ready time
READY_NETS = {"top": "xcore.t{h}", "plate": "xcore.xboost.m{h}", "zero": "xcore.zero_{h}", "gate": "xcore.xcomparator_{h}.gate"}
# A half's ready time is judged from the end of the first period after the release on, and on this many halves at least.
READY_HALVES = 4


def ready_columns():
    return [f"v({net.format(h=half)})" for half in "ab" for net in READY_NETS.values()]


def ready_figures(data, volts, rises):
    """The longest ready time of the halves that end after the first period, and its parts.

    A half's crossing is the edge of osc that ends it: falling for A, rising for B."""
    time = data["time"]
    falls = measure.edges(time, data["v(osc)"], volts / 2, "fall", 0.1 * volts, SHORTEST_PULSE)
    ends = {"a": falls[falls >= rises[1]], "b": rises[1:]}
    found = []
    for half, other in (("a", "b"), ("b", "a")):
        records = {name: data[f"v({net.format(h=half)})"] for name, net in READY_NETS.items()}
        for name in ("settle", "share"):
            records[name] = [data[f"v(xcore.{net.format(h=half)})"] for net in SWITCHES[name]]
        found += ready.ready_times(time, ends[half], ends[other], records, volts)
    measure.require(found, READY_HALVES, "halves timed for their ready time")
    return {
        "ready_ns": 1e9 * max(half["ready"] for half in found),
        "ready_settling_ns": 1e9 * max(half["settling"] for half in found),
        "ready_zeroing_ns": 1e9 * max(half["zeroing"] for half in found),
        "settled_offset_mv": 1e3 * max(abs(half["offset"]) for half in found),
        "halves_timed": len(found),
    }


def wake():
    check_log()
    check_temperature(corner("TEMP"))
    data = record("wake.dat", ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)", "v(xcore.xphase.r)", "v(xcore.xphase.s)",
                               *switch_columns(), *ready_columns()])
    volts = supply(data, corner("VDD"))
    time, level, hysteresis = data["time"], volts / 2, 0.1 * volts
    (rise,), _ = enable(data, volts, 1, 0)
    released = release(data, volts, rise)

    # Periods from the first true rising edge after the release
    steady_from, steady_count = 5, 3
    rises = osc_rises(data, volts, released, steady_from + steady_count)
    error = measure.third_period_error_pct(rises, steady_from, steady_count)
    steady = np.diff(rises)[steady_from - 1:].mean()

    # The first half may start as rst falls, so the halves are counted from the last moment before the
    # release at which neither half stacked.
    idle = measure.last_time_both_low(time, data["v(xcore.stk_a)"], data["v(xcore.stk_b)"], level, released)
    if idle <= rise:
        raise measure.MeasureError("no moment between EN and the release at which neither half stacks")
    halves = [measure.edges(time, data[name], level, "rise", hysteresis) for name in ("v(xcore.stk_a)", "v(xcore.stk_b)")]
    order = measure.half_order(*(found[found > idle] for found in halves))
    run = time > released
    overlap = measure.overlap_time(time[run], data["v(xcore.xphase.r)"][run], data["v(xcore.xphase.s)"][run], level)
    print(f"halves after the release: {order}", file=sys.stderr)
    return {
        "third_period_error_pct": error,
        "frequency_mhz": 1e-6 / steady,
        "steady_period_us": steady * 1e6,
        "first_halves_alternate": measure.alternates(order),
        "set_reset_overlap_ns": overlap * 1e9,
        **switch_overlaps(data, volts, released),
        **ready_figures(data, volts, rises),
    }


def conversion():
    check_log()
    check_temperature(corner("TEMP"))
    names = [f"v(code{bit})" for bit in range(20)]
    data = record("conversion.dat", ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)", "v(valid)", "v(fault)", *names])
    volts = supply(data, corner("VDD"))
    time = data["time"]
    (rise,), (fall,) = enable(data, volts, 1, 1)
    valid = measure.edges(time, data["v(valid)"], volts / 2, "rise", 0.1 * volts)
    if len(valid) == 0 or data["v(fault)"][-1] > volts / 2:
        raise measure.MeasureError("the controller gave no valid code")
    code = sum(int(data[name][-1] > volts / 2) << bit for bit, name in enumerate(names))

    # The controller drops EN a few reference cycles after the last edge that it counts, so its window is
    # the last WINDOW_PERIODS true periods before EN fell. The figure first_counted_edge says which true
    # rising edge after the release opened it; the controller means it to be the third.
    rises = osc_rises(data, volts, release(data, volts, rise), WINDOW_PERIODS + 1)
    before = measure.require(rises[rises < fall], WINDOW_PERIODS + 1, "rising edges of osc before EN fell")
    counted = before[-(WINDOW_PERIODS + 1):]
    period = (counted[-1] - counted[0]) / WINDOW_PERIODS
    return {
        "code": code,
        "period_us": period * 1e6,
        "frequency_mhz": 1e-6 / period,
        "code_error_counts": measure.code_error_counts(code, period, WINDOW_PERIODS, REFERENCE_HZ),
        "first_counted_edge": len(before) - WINDOW_PERIODS,
    }


def linearity():
    check_log()
    check_temperature(corner("TEMP"))
    figures, resistances, periods, flagged = {}, [], [], 0
    for kilohms in (50, 100, 200):
        period, data, volts, _ = woken(f"linearity_{kilohms}k.dat", ["v(shorted)"])
        resistances.append(kilohms * 1e3)
        periods.append(period)
        figures[f"period_{kilohms}k_us"] = period * 1e6
        flagged += int(np.max(data["v(shorted)"]) > volts / 2)
    figures["nonlinearity_pct"] = measure.nonlinearity_pct(resistances, periods)
    figures["flagged_runs"] = flagged
    return figures


# The short bench's run in four parts, by EN's rises: the period with the sensor shorted (EN from a source),
# the controller's conversions with the sensor shorted and at 10 kOhm, and the period at 10 kOhm
SHORT_PERIODS = {0: 0, 10: 3}
SHORT_CONVERSIONS = {0: 1, 10: 2}


def short():
    check_log()
    check_temperature(corner("TEMP"))
    data = record("short.dat", ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)", "v(shorted)", "v(valid)", "v(fault)"])
    volts = supply(data, corner("VDD"))
    time, level, hysteresis = data["time"], volts / 2, 0.1 * volts
    rises, falls = enable(data, volts, 4, 3)
    stops = [*falls, time[-1]]
    if not all(rise < stop for rise, stop in zip(rises, stops)) or not np.all(falls < rises[1:]):
        raise measure.MeasureError("EN's rises and falls do not alternate from a rise")
    releases = measure.edges(time, data["v(xcore.rst)"], level, "fall", hysteresis)

    def released(part):
        found = releases[(releases > rises[part]) & (releases < stops[part])]
        if len(found) != 1:
            raise measure.MeasureError(f"rst fell {len(found)} times while EN was high in part {part + 1}, and once is expected")
        return found[0]

    figures, periods = {}, []
    osc = measure.edges(time, data["v(osc)"], level, "rise", hysteresis, SHORTEST_PULSE)
    for kilohms, part in SHORT_PERIODS.items():
        inside = osc[(osc > released(part)) & (osc < stops[part])]
        period = measure.mean_period(measure.require(inside, 4, f"rising edges of osc at {kilohms} kOhm"), 1, 2)
        figures[f"period_{kilohms}k_ns"] = period * 1e9
        periods.append(period)
    figures["longest_period_cycles"] = max(periods) * REFERENCE_HZ

    # A shorted sensor must end on the flag. At 10 kOhm the half may outlast the other half's readiness, and
    # then the controller's period count ends the conversion instead, so any fault will do there.
    flags = measure.edges(time, data["v(shorted)"], level, "rise", hysteresis)
    for kilohms, part in SHORT_CONVERSIONS.items():
        start = released(part)
        if kilohms == 0:
            figures["fault_0k"] = measure.ended_on_flag(time, data["v(shorted)"], data["v(fault)"], data["v(valid)"],
                                                        start, falls[part], rises[part + 1], level, hysteresis)
        else:
            figures[f"fault_{kilohms}k"] = measure.ended_with_fault(time, data["v(fault)"], data["v(valid)"], falls[part],
                                                                  rises[part + 1], level)
        raised = flags[(flags > start) & (flags < falls[part])]
        figures[f"flag_{kilohms}k"] = int(len(raised) > 0)
        if len(raised):
            figures[f"flag_{kilohms}k_after_release_ns"] = (raised[0] - start) * 1e9
    figures["both_faulted"] = min(figures[f"fault_{kilohms}k"] for kilohms in SHORT_CONVERSIONS)
    return figures


def settled(name, intended_volts, intended_temperature, skip, count):
    """Period of a run that starts from the operating cycle with EN held high, its supply and temperature checked."""
    data = record(name, ["v(osc)", "v(en)", "v(supply)"])
    volts = supply(data, intended_volts)
    temperature = temperature_of(name, intended_temperature)
    enable(data, volts, 0, 0)
    rises = osc_rises(data, volts, data["time"][0], skip + count + 1)
    return measure.settled_period(rises, skip, count, SETTLED_SHARE), volts, temperature


# Periods skipped and averaged by the supply and drift benches, which start near the operating cycle
SETTLED_SKIP, SETTLED_COUNT = 2, 4


def supply_sweep():
    check_log()
    temperature = corner("TEMP")
    low, low_volts, _ = settled("supply_low.dat", LOW_SUPPLY, temperature, SETTLED_SKIP, SETTLED_COUNT)
    high, high_volts, _ = settled("supply_high.dat", HIGH_SUPPLY, temperature, SETTLED_SKIP, SETTLED_COUNT)
    return {
        "period_low_us": low * 1e6,
        "period_high_us": high * 1e6,
        "sensitivity_pct_per_v": measure.supply_sensitivity_pct_per_volt(low_volts, low, high_volts, high),
    }


def drift():
    check_log()
    volts = corner("VDD")
    cold, _, cold_temperature = settled("drift_cold.dat", volts, COLD, SETTLED_SKIP, SETTLED_COUNT)
    hot, _, hot_temperature = settled("drift_hot.dat", volts, HOT, SETTLED_SKIP, SETTLED_COUNT)
    return {
        "period_cold_us": cold * 1e6,
        "period_hot_us": hot * 1e6,
        "tempco_ppm_per_c": measure.tempco_ppm_per_c(cold_temperature, cold, hot_temperature, hot),
    }


# The core's blocks, each drawing through its own meter
BLOCKS = ("enable", "bias", "comparator_a", "comparator_b", "phase", "boost")
METERS = [f"i(v.xcore.vmeter_{block})" for block in BLOCKS]
# The blocks' currents must add up to the supply's within this, or the record is not one circuit's
SHARE_TOLERANCE = 0.01


def block_currents(data, start, stop, total):
    """Each block's mean current over a window, which must add up to the supply's."""
    found = {block: measure.mean_current(data["time"], data[meter], start, stop) for block, meter in zip(BLOCKS, METERS)}
    together = sum(found.values())
    if abs(together - total) > SHARE_TOLERANCE * abs(total):
        raise measure.MeasureError(f"the blocks draw {together:.4g} A together and the supply gives {total:.4g} A")
    return found


def active():
    check_log()
    check_temperature(corner("TEMP"))
    period, data, volts, chosen = woken("active.dat", columns=["i(vsupply)", *METERS])
    current = -measure.mean_current(data["time"], data["i(vsupply)"], chosen[0], chosen[-1])
    if current <= 0:
        raise measure.MeasureError(f"the supply delivers {current * 1e6:.4g} uA, and a running core draws current")
    shares = block_currents(data, chosen[0], chosen[-1], current)
    return {
        "supply_current_ua": current * 1e6,
        "energy_per_cycle_pj": measure.energy_per_cycle(volts, current, period) * 1e12,
        **{f"{block}_ua": value * 1e6 for block, value in shares.items()},
        "comparators_ua": (shares["comparator_a"] + shares["comparator_b"]) * 1e6,
    }


def powerdown():
    check_log()
    check_temperature(corner("TEMP"))
    data = record("powerdown.dat", ["i(vsupply)", "v(en)", "v(supply)", *METERS])
    supply(data, corner("VDD"))
    enable(data, corner("VDD"), 0, 0)
    time = data["time"]
    start = time[-1] - 1e-6
    current = -measure.mean_current(time, data["i(vsupply)"], start, time[-1])
    if current < 0:
        raise measure.MeasureError(f"the supply takes in {-current * 1e9:.4g} nA in power-down")
    shares = block_currents(data, start, time[-1], current)
    return {"supply_current_na": current * 1e9, **{f"{block}_na": value * 1e9 for block, value in shares.items()}}


# The headroom bench's EN: high at 0.2 us, then three falls, each followed 2 us later by a rise
HEADROOM_START = 0.2e-6
HEADROOM_RESTART = 2e-6


def headroom():
    """Every node voltage, written by wrdata allv under bare node names."""
    check_log()
    check_temperature(corner("TEMP"))
    gates = [f"xcore.xcomparator_{name}.gate" for name in COMPARATORS]
    data = record("headroom.dat", ["en", "osc", "supply", *gates])
    volts = supply(data, corner("VDD"), "supply")
    rises, falls = enable(data, volts, 4, 3, "en")
    if abs(rises[0] - HEADROOM_START) > 10e-9:
        raise measure.MeasureError(f"EN first rose at {rises[0] * 1e6:.4g} us, not at {HEADROOM_START * 1e6:g} us")
    for fall, rise in zip(falls, rises[1:]):
        if not fall < rise or abs(rise - fall - HEADROOM_RESTART) > 0.05 * HEADROOM_RESTART:
            raise measure.MeasureError(f"EN fell at {fall * 1e6:.4g} us and rose again at {rise * 1e6:.4g} us, not 2 us later")
    nodes = {f"v({name})": values for name, values in data.items() if name != "time"}
    worst, where = measure.excursion(nodes, volts)
    print(f"largest excursion at {where}", file=sys.stderr)
    gate_worst, _ = measure.excursion({f"v({name})": data[name] for name in gates}, volts)
    return {"excursion_v": worst, "nodes_checked": len(nodes), "gate_excursion_v": gate_worst}


# A hold ends this long before its half does, ahead of the comparator's decision.
HOLD_LEAD = 10e-9
# While both zero, the observer's gate must equal the core's within this, or it is not the same circuit.
OBSERVER_TOLERANCE = 0.05e-3
OBSERVER_LEAD = 5e-9
# The switch charge is measured from this long before the zero switch's gate passes half supply.
STEP_LEAD = 1e-9
COMPARATORS = ("a", "b")


def hold():
    """Charge lost from each comparator's gate over its last whole stacked half, against an observer that cannot leak."""
    check_log()
    check_temperature(corner("TEMP"))
    columns = ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)"]
    for name in COMPARATORS:
        columns += [f"v(xcore.zero_{name})", f"v(xcore.con_{name})", f"v(xcore.xcomparator_{name}.gate)", f"v(observer_gate_{name})"]
    data = record("hold.dat", columns)
    volts = supply(data, corner("VDD"))
    time = data["time"]
    (rise,), _ = enable(data, volts, 1, 0)
    released = release(data, volts, rise)

    figures = {}
    for name in COMPARATORS:
        real, observer = data[f"v(xcore.xcomparator_{name}.gate)"], data[f"v(observer_gate_{name})"]
        # Half A that starts with the release, while SNS is still low from power-down, is left out.
        found = zeroing.holds(time, data[f"v(xcore.zero_{name})"], data[f"v(xcore.con_{name})"], volts, released + SHORTEST_PULSE)
        halfway, opened, ended = measure.require(found, 1, f"whole stacked halves of comparator {name.upper()} after the first")[-1]
        (apart,) = measure.sample(time, real - observer, [halfway - OBSERVER_LEAD])
        if abs(apart) > OBSERVER_TOLERANCE:
            raise measure.MeasureError(f"observer {name.upper()}'s gate is {apart * 1e3:.3g} mV from the core's while both zero")
        loss = zeroing.hold_loss(time, real, observer, opened, ended - HOLD_LEAD)
        print(f"comparator {name.upper()} held from {opened * 1e6:.4g} to {ended * 1e6:.4g} us", file=sys.stderr)
        figures[f"loss_{name}_mv"] = loss * 1e3
        figures[f"half_{name}_us"] = (ended - opened) * 1e6
    figures["loss_mv"] = max(abs(figures[f"loss_{name}_mv"]) for name in COMPARATORS)
    return figures


def autozero():
    """Each comparator's zeroing at wake against the release, and the step on its gate as its zero switch opens."""
    check_log()
    check_temperature(corner("TEMP"))
    columns = ["v(osc)", "v(en)", "v(supply)", "v(xcore.rst)"]
    for name in COMPARATORS:
        columns += [f"v(xcore.zero_{name})", f"v(xcore.con_{name})", f"v(xcore.t{name})", f"v(xcore.xcomparator_{name}.gate)"]
    data = record("autozero.dat", columns)
    volts = supply(data, corner("VDD"))
    time = data["time"]
    (rise,), _ = enable(data, volts, 1, 0)
    released = release(data, volts, rise)
    figures = {"release_ns": (released - rise) * 1e9}

    steady = []
    for name in COMPARATORS:
        zero, con = data[f"v(xcore.zero_{name})"], data[f"v(xcore.con_{name})"]

        # Zeroing before the first decision
        decisions = measure.edges(time, con, volts / 2, "fall", 0.1 * volts)
        decision = measure.require(decisions[decisions > released], 1, f"decisions of comparator {name.upper()} after the release")[0]
        close, opened = zeroing.zeroing_before(time, zero, volts, rise, decision)
        figures[f"zero_{name}_close_ns"] = (close - rise) * 1e9
        figures[f"zero_{name}_open_ns"] = (opened - rise) * 1e9
        figures[f"first_decision_{name}_ns"] = (decision - rise) * 1e9
        figures[f"zeroed_{name}_ns"] = (opened - close) * 1e9

        # Switch charge at the first opening that follows a steady zeroing
        close, _ = measure.require(zeroing.closed_intervals(time, zero, volts, decision), 1, f"zeroings of comparator {name.upper()} after its first decision")[0]
        halfway, off = measure.require(zeroing.openings(time, zero, volts, close), 1, f"openings of comparator {name.upper()} after a steady zeroing")[0]
        steady.append(halfway - close)
        started = measure.edges(time, con, zeroing.STARTED_SHARE * volts, "rise", 0.05 * volts)
        started = measure.require(started[started > off], 1, f"threshold steps of comparator {name.upper()} after its opening")[0]
        step, coupling = zeroing.switch_step(time, data[f"v(xcore.xcomparator_{name}.gate)"], data[f"v(xcore.t{name})"],
                                             halfway - STEP_LEAD, off, started)
        figures[f"switch_step_{name}_mv"] = step * 1e3
        figures[f"coupling_{name}"] = coupling
    figures["steady_zeroed_ns"] = min(steady) * 1e9
    figures["switch_step_difference_mv"] = abs(figures["switch_step_a_mv"] - figures["switch_step_b_mv"])
    return figures


def printed(name):
    """A figure that the deck printed into its own log as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", _text("run.log"))
    if not found:
        raise measure.MeasureError(f"run.log: no line '{name} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"run.log: '{name} = {found[-1]}' is not a number") from None
    return measure.finite(name, value)


def jitter():
    """Threshold noise: the comparator's .noise figures, open loop and sampled on its gate, with kT/C of the
    sensor node and of the sampled boost pair."""
    check_log()
    temperature = check_temperature(corner("TEMP"))
    period, data, _, chosen = woken("jitter.dat", columns=["v(xcore.ta)", "v(xcore.con_a)"])
    time = data["time"]
    volts = data["v(supply)"].max()
    # Half A ends some ns after T crosses its threshold, and its switches then move the node in steps, so
    # the slope is fitted over the 20 ns that end 10 ns before each end, and the shallowest is taken.
    ends = measure.edges(time, data["v(xcore.con_a)"], volts / 2, "fall")
    ends = measure.require(ends[(ends > chosen[0]) & (ends < chosen[-1])], 2, "ends of half A while running")
    slope = measure.shallowest(measure.slopes_before(time, data["v(xcore.ta)"], ends - DECISION_LEAD, SLOPE_WINDOW))
    noises = {}
    for name in ("comparator", "sampled"):
        noises[name] = printed(f"{name}_noise_mv") * 1e-3
        if noises[name] <= 0:
            raise measure.MeasureError(f"{name}_noise_mv is {noises[name] * 1e3:g} mV, and a noise is positive")
    gain = printed("decision_gain")
    if gain < MINIMUM_DECISION_GAIN:
        raise measure.MeasureError(f"the comparator's gain to its decision is {gain:g}, so its loop was not open for .noise")
    thermal = np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (SERIES_PAIR_FARADS + SENSOR_FARADS))
    total = np.sqrt(noises["comparator"] ** 2 + noises["sampled"] ** 2 + thermal ** 2)
    return {
        "threshold_slope_v_per_us": slope * 1e-6,
        "comparator_noise_mv": noises["comparator"] * 1e3,
        "sampled_noise_mv": noises["sampled"] * 1e3,
        "total_noise_mv": total * 1e3,
        "period_jitter_pct": measure.period_jitter_pct(total, slope, period),
    }


BENCHES = {"wake": wake, "conversion": conversion, "linearity": linearity, "short": short, "supply": supply_sweep, "drift": drift,
           "active": active, "powerdown": powerdown, "headroom": headroom, "jitter": jitter,
           "hold": hold, "autozero": autozero}


def figures(bench):
    """A bench's figures, every one of them a finite number."""
    found = BENCHES[bench]()
    for name, value in found.items():
        measure.finite(name, value)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensora.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(arguments).bench
    try:
        found = figures(bench)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
