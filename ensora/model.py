"""Model bench of the oscillator model, run by the sign-off at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post, waveform

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "ensora_oscillator.sv", ROOT / "model" / "period_bench.sv"]
RESISTANCES = (50e3, 100e3, 200e3)
# A shorted sensor in the loop bench; ngspice takes no resistor of zero.
SHORT_OHM = 1e3
# Every block bench of the first wave runs at once, since this bench is the longest chain of the sign-off run.
WORKERS = 6
BOLTZMANN = 1.380649e-23
# Rough sensor node, only to time the block benches' runs
ROUGH_FARADS = 9e-12
FIRST_DECISION = 1.4e-6
SHORTEST_CLOCKED_HALF = 250e-9
# Clocked halves run in turn at these shares of R times the rough sensor node, around their length in the
# core (about 0.5 at every corner), so that each half starts from three levels of memory.
CLOCKED_SHARES = (0.42, 0.5, 0.58)
CLOCKED_HALVES = 7
# The longest half in the core at any corner, as a share of R times the rough sensor node
LONGEST_HALF_SHARE = 0.7
# The loop bench reads two whole halves of each comparator after its first, so it runs six halves past the
# release. With the sensor shorted it needs four joins of half A, which come within four of the shortest
# clocked halves.
LOOP_HALVES = 6
SHORT_HALVES = 4
# The exponential is fitted from this long after the join, once the stack has finished, to this long
# before the half ends, and only above this share of the supply.
FIT_AFTER = 15e-9
FIT_BEFORE = 15e-9
FIT_FLOOR = 0.52
SKIP_PERIODS, COUNT_PERIODS = 1, 3
MINIMUM_DECISION_GAIN = 50
SAMPLED_FROM_HZ = 100e3
HALVES = ("a", "b")


class ModelError(RuntimeError):
    pass


def environment(name):
    if name not in os.environ:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return os.environ[name]


# Decks and runs

def deck(template, values, header, netlist):
    """The deck with each ${name} filled in; ngspice's own $name variables are left alone."""
    title, _, body = template.read_text().partition("\n")

    def value(match):
        if match.group(1) not in values:
            raise ModelError(f"{template.name} asks for ${{{match.group(1)}}}, which the bench does not set")
        return str(values[match.group(1)])

    body = re.sub(r"\$\{(\w+)\}", value, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, name, template, values, header, netlist, stop):
    """Runs one deck in its own folder and returns its record, which must reach the stop time."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    record = f"{name}.dat"
    values = dict(values, record=record, stop=f"{stop:.4g}", root=str(ROOT))
    (where / "run.sp").write_text(deck(template, values, header, netlist))
    run = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=where, capture_output=True, text=True)
    log = (where / "run.log").read_text(errors="replace") if (where / "run.log").is_file() else ""
    if run.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {run.returncode}: {run.stderr.strip()[-300:]}")
    if re.search(r"(?m)^\s*Error", log):
        raise ModelError(f"{name}: ngspice reported an error; see {where / 'run.log'}")
    return where, log


def transient(folder, name, template, values, header, netlist, stop):
    where, _ = simulate(folder, name, template, values, header, netlist, stop)
    data = waveform.read(where / f"{name}.dat")
    if data["time"][-1] < stop * (1 - 1e-9):
        raise ModelError(f"{name}: the record stops at {data['time'][-1]:g} s, before {stop:g} s")
    return data


# Boost network

def clocked_half(resistance, index=1):
    return max(CLOCKED_SHARES[index % len(CLOCKED_SHARES)] * resistance * ROUGH_FARADS, SHORTEST_CLOCKED_HALF)


def decisions(resistance, volts):
    """PWL pulses that end half A and half B in turn, and the time the last one ends."""
    moments = FIRST_DECISION + np.concatenate(([0.0], np.cumsum([clocked_half(resistance, index) for index in range(CLOCKED_HALVES - 1)])))
    pulses = {"a": ["0 0"], "b": ["0 0"]}
    for index, moment in enumerate(moments):
        pulses["ab"[index % 2]] += [f"{moment:.6g} 0", f"{moment + 1e-9:.6g} {volts:g}", f"{moment + 21e-9:.6g} {volts:g}",
                                    f"{moment + 22e-9:.6g} 0"]
    return {f"decisions_{half}": " ".join(points) for half, points in pulses.items()}, float(moments[-1])


def boost_halves(data, volts, resistance):
    """Each half that joins the sensor node: the node before the join, the start and time constant of
    an exponential fitted on T and on SNS, and T as its comparator's zeroing switch opens."""
    time = data["time"]
    halves = []
    for half in HALVES:
        node, sensor, con, zero = (data[f"v({name})"] for name in (f"t{half}", "sns", f"con_{half}", f"zero_{half}"))
        joins = measure.edges(time, con, volts / 2, "rise", 0.1 * volts)
        starts = measure.edges(time, con, 0.1 * volts, "rise")
        ends = measure.edges(time, con, volts / 2, "fall", 0.1 * volts)
        # The switches' charge moves T by some 15 mV in the last ns before the stack, so Vc is read
        # where the comparator freezes it.
        opens = measure.edges(time, zero, 0.9 * volts, "fall")
        for index, join in enumerate(joins):
            end = ends[ends > join]
            start = starts[starts <= join]
            before = opens[opens <= join]
            if not len(end) or not len(start) or not len(before):
                continue
            end = end[0]
            window = (time > join + FIT_AFTER) & (time < end - FIT_BEFORE) & (node > FIT_FLOOR * volts)
            if window.sum() < 20:
                raise ModelError(f"half {half} joining at {join * 1e6:.4g} us has {window.sum()} points to fit")
            fits = [np.polyfit(time[window] - join, np.log(value[window]), 1) for value in (node, sensor)]
            halves.append({
                "half": half,
                "index": index,
                "resistance": resistance,
                "join": float(join),
                "sensor_before": float(np.interp(start[-1] - 0.5e-9, time, sensor)),
                "stacked": float(np.interp(start[-1] - 0.5e-9, time, node)),
                "start_t": float(math.exp(fits[0][1])),
                "start_sensor": float(math.exp(fits[1][1])),
                "tau": float(-1 / fits[1][0]),
                "vc": float(np.interp(before[-1], time, node)),
            })
    return halves


def idle_table(data, volts, half):
    """T of one half from the end of a steady half to its comparator's next zero opening, by
    microseconds since the end, as PWL pairs, and the microseconds from the end to STACK's fall (and
    10 ns). The longest idle of the run is taken, and its last value holds beyond it."""
    time = data["time"]
    node, con, stack, zero = (data[f"v({name})"] for name in (f"t{half}", f"con_{half}", f"stk_{half}", f"zero_{half}"))
    ends = measure.edges(time, con, volts / 2, "fall", 0.1 * volts)
    opens = measure.edges(time, zero, 0.9 * volts, "fall")
    releases = measure.edges(time, stack, volts / 2, "fall", 0.1 * volts)
    spans = [(end, opens[opens > end][0]) for end in ends[1:] if np.any(opens > end)]
    if not spans:
        raise ModelError(f"half {half}: no steady idle in the boost network's run")
    end, opened = max(spans, key=lambda span: span[1] - span[0])
    opened -= 0.2e-9
    # STACK opens with the T-to-SNS switch, within a nanosecond either side
    tail = max(releases[releases > end - 2e-9][0] - end, 0.0)
    inside = (time >= end) & (time <= opened)
    moments, values = (time[inside] - end) * 1e6, node[inside]
    kept = [0]
    for index in range(1, len(moments)):
        if abs(values[index] - values[kept[-1]]) > 0.5e-3 or moments[index] - moments[kept[-1]] > 0.02:
            kept.append(index)
    pairs = [f"{moments[index]:.6g}, {values[index]:.6g}" for index in kept]
    pairs.append(f"1000, {values[kept[-1]]:.6g}")
    return ", ".join(pairs), float(tail * 1e6 + 0.01)


def boost_parameters(halves):
    """Ctot from the time constant; then, over the halves after the first of each (whose SHARE has not
    yet settled from power-down), Csns and each half's stacked charge from the start on SNS against the
    node's memory, Ctot S0 = Cs Vstack + Csns Vsns, fitted for both halves at once; and the switch's
    resistance from the step between T and SNS."""
    found = {}
    for half in HALVES:
        mine = [entry for entry in halves if entry["half"] == half]
        if len(mine) < 3:
            raise ModelError(f"half {half}: {len(mine)} halves found in the boost network's runs, 3 needed")
        found[f"total_{half}_farads"] = float(np.mean([entry["tau"] / entry["resistance"] for entry in mine]))
    steady = [entry for entry in halves if entry["index"] > 0]
    memory = np.array([entry["sensor_before"] for entry in steady])
    if np.ptp(memory) < 0.05:
        raise ModelError(f"the sensor node's memory spans {np.ptp(memory) * 1e3:.3g} mV over the steady halves, too narrow for Csns")
    columns = np.array([[entry["half"] == "a", entry["half"] == "b", entry["sensor_before"]] for entry in steady], float)
    charges = np.array([entry["start_sensor"] * found[f"total_{entry['half']}_farads"] for entry in steady])
    (charge_a, charge_b, sensor), *_ = np.linalg.lstsq(columns, charges, rcond=None)
    found["sensor_farads"] = float(sensor)
    for half, charge in (("a", charge_a), ("b", charge_b)):
        series = found[f"total_{half}_farads"] - sensor
        found[f"cs_{half}_farads"] = float(series)
        found[f"stack_{half}_volts"] = float(charge / series)
        found[f"vc_{half}_volts"] = float(np.mean([entry["vc"] for entry in steady if entry["half"] == half]))
    found["switch_ohm"] = float(np.median([entry["resistance"] * (entry["start_t"] / entry["start_sensor"] - 1) for entry in steady]))
    return found


# Comparators and loop

def loop_halves(data, volts, min_width=0.0):
    """Threshold, loop delay and restack gap of every whole half after the first of each comparator.

    In the core, T and the gate kick back above the threshold as the switches end the half, after the
    decision; a min_width longer than such a kick drops it from both crossings."""
    time = data["time"]
    result = {"threshold": {"a": [], "b": []}, "delay": [], "gap": [], "half": [], "end": []}
    joins = {half: measure.edges(time, data[f"v(con_{half})"], volts / 2, "rise", 0.1 * volts) for half in HALVES}
    ends = {half: measure.edges(time, data[f"v(con_{half})"], volts / 2, "fall", 0.1 * volts) for half in HALVES}
    opens = {half: measure.edges(time, data[f"v(zero_{half})"], 0.9 * volts, "fall") for half in HALVES}
    for half, other in (("a", "b"), ("b", "a")):
        node, gate = data[f"v(t{half})"], data[f"v(xcomparator_{half}.gate)"]
        for join in joins[half][1:]:
            end = ends[half][ends[half] > join]
            opened = opens[half][opens[half] < join]
            following = joins[other][joins[other] > join]
            if not len(end) or not len(opened) or not len(following) or following[0] < end[0]:
                continue
            end = end[0]
            zeroed = float(np.interp(opened[-1], time, gate))
            during = (time > join) & (time < end)
            crossed = measure.edges(time[during], gate[during] - zeroed, 0.0, "fall", min_width=min_width)
            if len(crossed) != 1:
                raise ModelError(f"comparator {half}'s gate passed its zeroed level {len(crossed)} times in the half at {join * 1e6:.4g} us")
            threshold = float(np.interp(crossed[0], time, node))
            level = measure.edges(time[during], node[during] - threshold, 0.0, "fall", min_width=min_width)
            result["threshold"][half].append(threshold)
            result["delay"].append(float(end - level[-1]))
            result["end"].append(float(end))
            result["gap"].append(float(following[0] - end))
            result["half"].append(float(following[0] - join))
    return result


def loop_parameters(runs, volts, boost):
    found = {}
    thresholds = {half: [] for half in HALVES}
    slopes, delays, gaps = [], [], []
    for resistance, data in runs.items():
        measured = loop_halves(data, volts)
        for half in HALVES:
            if len(measured["threshold"][half]) < 2:
                raise ModelError(f"{resistance:g} Ohm: {len(measured['threshold'][half])} whole halves of comparator {half}, 2 needed")
            thresholds[half] += measured["threshold"][half]
        delay = float(np.mean(measured["delay"]))
        threshold = float(np.mean(measured["threshold"]["a"] + measured["threshold"]["b"]))
        total = 0.5 * (boost["total_a_farads"] + boost["total_b_farads"])
        slopes.append(threshold / (resistance * total) * 1e-6)
        delays.append(delay * 1e9)
        gaps += measured["gap"]
        found[f"delay_{resistance / 1e3:g}k_ns"] = delay * 1e9
        found[f"half_{resistance / 1e3:g}k_ns"] = float(np.mean(measured["half"])) * 1e9
    for half in HALVES:
        found[f"threshold_{half}_volts"] = float(np.mean(thresholds[half]))
        found[f"threshold_{half}_spread_mv"] = float(np.ptp(thresholds[half])) * 1e3
    order = np.argsort(slopes)
    for index, chosen in enumerate(order):
        found[f"delay_slope_{index}"] = slopes[chosen]
        found[f"delay_ns_{index}"] = delays[chosen]
    found["gap_ns"] = float(np.mean(gaps)) * 1e9
    return found


def ready_parameters(short, volts, enable):
    """The shortest half, from a shorted sensor, and the release after EN."""
    time = short["time"]
    joins = measure.edges(time, short["v(con_a)"], volts / 2, "rise", 0.1 * volts)
    others = measure.edges(time, short["v(con_b)"], volts / 2, "rise", 0.1 * volts)
    measure.require(joins, 4, "joins of half A with the sensor shorted")
    halves = []
    for first, second in zip(joins[1:-1], joins[2:]):
        middle = others[(others > first) & (others < second)]
        if len(middle) != 1:
            raise ModelError("with the sensor shorted the halves did not alternate")
        halves += [middle[0] - first, second - middle[0]]
    return {"ready_ns": float(np.min(halves)) * 1e9, "release_ns": float(joins[0] - enable) * 1e9}


# Threshold noise

def spectrum(path):
    data = waveform.read(path)
    names = [name for name in data if name != "frequency"]
    frequency = data["frequency"] if "frequency" in data else data[list(data)[0]]
    values = data["onoise_spectrum"] if "onoise_spectrum" in data else data[names[-1]]
    return np.asarray(frequency, float), np.abs(np.asarray(values, float))


def shaped_noise(frequency, output, gain, half_seconds):
    """Input-referred noise after the zeroing, in RMS volts below and above one decision each period."""
    shaped = (np.asarray(output, float) / gain) * 2 * np.abs(np.sin(np.pi * np.asarray(frequency, float) * half_seconds))
    corner = 1 / (2 * half_seconds)
    return (measure.integrated_noise(frequency, shaped, np.min(frequency), corner),
            measure.integrated_noise(frequency, shaped, corner, np.max(frequency)))


def noise_parameters(where, log, half_seconds, total_farads, temperature):
    """White and slow threshold noise. The comparator's noise is referred to its input by its gain at
    1 MHz and shaped by the zeroing, which subtracts what the gate held as the switch opened half a
    period before the crossing: |1 - exp(-j 2 pi f half)|^2. What is slower than one decision each
    period is shared between crossings, the rest is drawn at each."""
    gain = re.search(r"(?m)^decision_gain\s*=\s*(\S+)", log)
    if not gain:
        raise ModelError("the noise bench printed no decision_gain")
    gain = measure.finite("decision_gain", gain.group(1))
    if gain < MINIMUM_DECISION_GAIN:
        raise ModelError(f"the comparator's gain to its decision is {gain:g}, so its loop was not open for .noise")
    frequency, sampled = spectrum(where / "sampled.dat")
    sampled_volts = measure.integrated_noise(frequency, sampled, SAMPLED_FROM_HZ, frequency.max())
    frequency, output = spectrum(where / "open.dat")
    slow, fast = shaped_noise(frequency, output, gain, half_seconds)
    corner = 1 / (2 * half_seconds)
    thermal = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / total_farads)
    return {
        "white_volts": math.sqrt(fast ** 2 + sampled_volts ** 2 + thermal ** 2),
        "slow_volts": slow,
        "slow_ns": 1e9 / (2 * math.pi * corner),
        "sampled_noise_mv": sampled_volts * 1e3,
        "comparator_fast_noise_mv": fast * 1e3,
        "thermal_noise_mv": thermal * 1e3,
        "decision_gain": gain,
    }


# Periods

def woken_period(data, volts):
    """Mean of periods 2 to 4 of osc from the release, as the linearity bench takes them."""
    (rise,), _ = post.enable(data, volts, 1, 0)
    rises = post.osc_rises(data, volts, post.release(data, volts, rise), SKIP_PERIODS + COUNT_PERIODS + 1)
    return measure.mean_period(rises, SKIP_PERIODS, COUNT_PERIODS)


def compile_model(folder):
    compiled = folder / "model.vvp"
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", str(compiled), *map(str, SOURCES)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError(f"iverilog failed: {run.stdout}{run.stderr}")
    return compiled


SETTINGS = ("cs_a_farads", "cs_b_farads", "stack_a_volts", "stack_b_volts", "sensor_farads", "switch_ohm",
            "threshold_a_volts", "threshold_b_volts", "delay_slope_0", "delay_slope_1", "delay_slope_2",
            "delay_ns_0", "delay_ns_1", "delay_ns_2", "gap_ns", "ready_ns", "release_ns",
            "white_volts", "slow_volts", "slow_ns")


def model_rises(compiled, parameters, resistance, rises, noise=False, seed=1):
    settings = [f"+{name}={parameters[name]:.9g}" for name in SETTINGS]
    if not noise:
        settings = [setting for setting in settings if not setting.startswith(("+white_volts", "+slow_volts"))]
        settings += ["+white_volts=0", "+slow_volts=0"]
    run = subprocess.run(["vvp", "-n", str(compiled), f"+resistance_ohm={resistance:g}", f"+rises={rises}",
                          f"+seed={seed}", *settings], capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout:
        raise ModelError(f"the model at {resistance:g} Ohm failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    found = [float(line.split()[1]) * 1e-9 for line in run.stdout.splitlines() if line.startswith("rise ")]
    if len(found) != rises:
        raise ModelError(f"the model at {resistance:g} Ohm gave {len(found)} rising edges, {rises} wanted")
    return np.array(found)


def model_period(compiled, parameters, resistance):
    """The model's periods 2 to 4, counted as the core's are: its first rise is the release."""
    rises = model_rises(compiled, parameters, resistance, SKIP_PERIODS + COUNT_PERIODS + 1)
    return measure.mean_period(rises, SKIP_PERIODS, COUNT_PERIODS)


# Bench

def run_bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    volts = measure.finite("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    temperature = measure.finite("SIGNOFF_TEMP", environment("SIGNOFF_TEMP"))

    def boost_run(resistance):
        values, last = decisions(resistance, volts)
        values["resistance"] = f"{resistance:g}"
        stop = last + 50e-9
        data = transient(folder, f"boost_{resistance / 1e3:g}k", DECKS / "boost_network.sp", values, header, netlist, stop)
        post.supply(data, volts)
        return boost_halves(data, volts, resistance), {half: idle_table(data, volts, half) for half in HALVES}

    def core_run(resistance):
        stop = {50e3: 4.5e-6, 100e3: 6.5e-6, 200e3: 11e-6}[resistance]
        data = transient(folder, f"core_{resistance / 1e3:g}k", DECKS / "periods.sp", {"resistance": f"{resistance:g}"},
                         header, netlist, stop)
        post.supply(data, volts)
        return woken_period(data, volts)

    def noise_run():
        values = {"sampled_record": "sampled.dat", "open_record": "open.dat"}
        return simulate(folder, "noise", DECKS / "noise.sp", values, header, netlist, 0)

    with ThreadPoolExecutor(WORKERS) as pool:
        boost_jobs = {resistance: pool.submit(boost_run, resistance) for resistance in RESISTANCES}
        core_jobs = {resistance: pool.submit(core_run, resistance) for resistance in RESISTANCES}
        noise_job = pool.submit(noise_run)
        halves = [entry for resistance in RESISTANCES for entry in boost_jobs[resistance].result()[0]]
        idles = {resistance: boost_jobs[resistance].result()[1] for resistance in RESISTANCES}
        boost = boost_parameters(halves)

        def loop_run(resistance):
            nearest = max(resistance, RESISTANCES[0])
            steady = [entry for entry in halves if entry["resistance"] == nearest and entry["index"] > 0]
            values = {"s0": f"{np.mean([entry['start_t'] for entry in steady]):.6g}"}
            for half in HALVES:
                values[f"idle_{half}"], tail = idles[nearest][half]
                values[f"tail_{half}"] = f"{tail:.6g}"
                values[f"stacked_{half}"] = f"{np.mean([entry['stacked'] for entry in steady if entry['half'] == half]):.6g}"
            values["tau"] = f"{resistance * 0.5 * (boost['total_a_farads'] + boost['total_b_farads']):.6g}"
            values["resistance"] = f"{resistance:g}"
            if resistance == SHORT_OHM:
                stop = 1.2e-6 + SHORT_HALVES * SHORTEST_CLOCKED_HALF
            else:
                stop = 1.2e-6 + max(LOOP_HALVES * LONGEST_HALF_SHARE * resistance * ROUGH_FARADS, 10 * SHORTEST_CLOCKED_HALF)
            data = transient(folder, f"loop_{resistance / 1e3:g}k", DECKS / "loop.sp", values, header, netlist, stop)
            post.supply(data, volts)
            return data

        loop_jobs = {resistance: pool.submit(loop_run, resistance) for resistance in (*RESISTANCES, SHORT_OHM)}
        loops = {resistance: loop_jobs[resistance].result() for resistance in RESISTANCES}
        short = loop_jobs[SHORT_OHM].result()
        core = {resistance: core_jobs[resistance].result() for resistance in RESISTANCES}
        noise_where, noise_log = noise_job.result()

    parameters = dict(boost)
    parameters.update(loop_parameters(loops, volts, boost))
    parameters.update(ready_parameters(short, volts, post.enable(short, volts, 1, 0)[0][0]))
    total = 0.5 * (boost["total_a_farads"] + boost["total_b_farads"])
    parameters.update(noise_parameters(noise_where, noise_log, parameters["half_100k_ns"] * 1e-9, total, temperature))
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    compiled = compile_model(folder)
    figures = {}
    errors = []
    for resistance in RESISTANCES:
        kilohms = f"{resistance / 1e3:g}k"
        modelled = model_period(compiled, parameters, resistance)
        error = 100 * (modelled / core[resistance] - 1)
        errors.append(abs(error))
        figures[f"core_period_{kilohms}_us"] = core[resistance] * 1e6
        figures[f"model_period_{kilohms}_us"] = modelled * 1e6
        figures[f"period_error_{kilohms}_pct"] = error
    figures["period_error_pct"] = max(errors)
    for name in ("cs_a_farads", "cs_b_farads", "sensor_farads"):
        figures[name.replace("_farads", "_pf")] = parameters[name] * 1e12
    for name in ("stack_a_volts", "stack_b_volts", "threshold_a_volts", "threshold_b_volts", "switch_ohm", "gap_ns",
                 "ready_ns", "release_ns", "delay_ns_0", "delay_ns_1", "delay_ns_2"):
        figures[name] = parameters[name]
    figures["white_noise_mv"] = parameters["white_volts"] * 1e3
    figures["slow_noise_mv"] = parameters["slow_volts"] * 1e3
    for name, value in figures.items():
        measure.finite(name, value)
    return figures


# Typical defaults

def write_typical(parameters_path, output):
    parameters = json.loads(Path(parameters_path).read_text())
    lines = [f"// Generated by python3 -m ensora.model --typical from {Path(parameters_path).name} of the model bench at",
             "// the typical corner; the block benches' values that the model takes when the bench sets none.",
             ""]
    for name in SETTINGS:
        lines.append(f"`define TYPICAL_{name.upper()} {measure.finite(name, parameters[name]):.9g}")
    Path(output).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensora.model")
    parser.add_argument("--typical", nargs=2, metavar=("PARAMETERS_JSON", "OUTPUT_SVH"))
    options = parser.parse_args(arguments)
    if options.typical:
        write_typical(*options.typical)
        return 0
    try:
        figures = run_bench()
    except (ModelError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
