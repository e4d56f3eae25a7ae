"""The model bench's fits on synthetic waveforms with a known answer, and the model against its equations."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from ensora import model

VOLTS = 1.8
CS = {"a": 8.0e-12, "b": 7.5e-12}
SENSOR = 2.0e-12
STACK = {"a": 2.0, "b": 2.1}
SWITCH = 900.0
THRESHOLD = 1.0
VC = 1.0
STEP = 0.2e-9


def edge(time, moment, rise_time=2e-9):
    return np.clip((time - moment) / rise_time + 0.5, 0.0, 1.0)


def boost_record(resistance, halves=9, gap=20e-9):
    """A sensor node driven by two stacked capacitors in turn, each half a pure exponential from the
    shared charge, ended by a clock at the lengths the model bench uses."""
    lengths, joins, starts, memories = [], [], [], []
    moment, memory = 300e-9, 0.0
    for index in range(halves):
        half = "ab"[index % 2]
        total = CS[half] + SENSOR
        start = (CS[half] * STACK[half] + SENSOR * memory) / total
        lift = 1 + SWITCH / resistance
        length = model.clocked_half(resistance, index)
        joins.append((half, moment, length))
        starts.append(start)
        memories.append(memory)
        memory = start * math.exp(-length / (resistance * total))
        moment += length + gap
    time = np.arange(0.0, moment + 100e-9, STEP)
    data = {"time": time, "v(sns)": np.zeros_like(time)}
    for half in "ab":
        for name in ("t", "con_", "zero_", "stk_"):
            data[f"v({name}{half})"] = np.zeros_like(time) + (VC if name == "t" else 0.0)
    for (half, join, length), start in zip(joins, starts):
        total = CS[half] + SENSOR
        lift = 1 + SWITCH / resistance
        inside = (time >= join) & (time < join + length)
        after = time - join
        data["v(sns)"][inside] = start * np.exp(-after[inside] / (resistance * total))
        data[f"v(t{half})"][inside] = lift * data["v(sns)"][inside]
        data[f"v(con_{half})"] += VOLTS * (edge(time, join) - edge(time, join + length))
        data[f"v(zero_{half})"] += VOLTS * (edge(time, join - 100e-9) - edge(time, join - 10e-9))
        data[f"v(stk_{half})"] += VOLTS * (edge(time, join - 9e-9) - edge(time, join + length))
    # the sensor node holds between halves
    held = 0.0
    for index, value in enumerate(data["v(sns)"]):
        if value == 0.0:
            data["v(sns)"][index] = held
        else:
            held = value
    return data


@pytest.fixture(scope="module")
def halves():
    found = []
    for resistance in model.RESISTANCES:
        found += model.boost_halves(boost_record(resistance), VOLTS, resistance)
    return found


def test_boost_halves_find_every_whole_half(halves):
    assert len(halves) == 3 * 9
    first = [entry for entry in halves if entry["half"] == "a"][0]
    assert first["sensor_before"] == pytest.approx(0.0, abs=1e-6)
    assert first["tau"] == pytest.approx(first["resistance"] * (CS["a"] + SENSOR), rel=1e-3)


def test_boost_parameters_give_the_capacitors_back(halves):
    found = model.boost_parameters(halves)
    assert found["sensor_farads"] == pytest.approx(SENSOR, rel=0.02)
    for half in "ab":
        assert found[f"total_{half}_farads"] == pytest.approx(CS[half] + SENSOR, rel=1e-3)
        assert found[f"cs_{half}_farads"] == pytest.approx(CS[half], rel=0.01)
        assert found[f"stack_{half}_volts"] == pytest.approx(STACK[half], rel=0.01)
        assert found[f"vc_{half}_volts"] == pytest.approx(VC, rel=1e-3)
    assert found["switch_ohm"] == pytest.approx(SWITCH, rel=0.02)


def test_boost_parameters_refuse_too_few_halves(halves):
    with pytest.raises(model.ModelError):
        model.boost_parameters([entry for entry in halves if entry["half"] == "a"])


def test_ready_parameters_from_alternating_joins():
    time = np.arange(0.0, 3e-6, 0.5e-9)
    enable = 100e-9
    joins = 150e-9 + np.arange(12) * 230e-9
    short = {"time": time, "v(con_a)": np.zeros_like(time), "v(con_b)": np.zeros_like(time)}
    for index, join in enumerate(joins):
        short[f"v(con_{'ab'[index % 2]})"] += VOLTS * (edge(time, join) - edge(time, join + 200e-9))
    found = model.ready_parameters(short, VOLTS, enable)
    assert found["ready_ns"] == pytest.approx(230.0, abs=0.5)
    assert found["release_ns"] == pytest.approx(50.0, abs=0.5)


def test_shaped_noise_of_a_white_output():
    half = 500e-9
    frequency = np.linspace(0.0, 200e6, 400001)
    density, gain = 2e-6, 100.0
    slow, fast = model.shaped_noise(frequency, np.full_like(frequency, density), gain, half)
    # integral of 4 sin^2(pi f h) from 0 to 1/(2h) is 1/h, and above it 2 per whole 1/h
    assert slow == pytest.approx(density / gain / math.sqrt(half), rel=1e-3)
    above = 4 * np.trapezoid(np.sin(np.pi * frequency[frequency >= 1e6] * half) ** 2, frequency[frequency >= 1e6])
    assert fast == pytest.approx(density / gain * math.sqrt(above), rel=1e-3)


# The model in Icarus against the same equations in numpy
PARAMETERS = {
    "cs_a_farads": 8.0e-12, "cs_b_farads": 7.5e-12, "stack_a_volts": 2.0, "stack_b_volts": 2.1,
    "sensor_farads": 2.0e-12, "switch_ohm": 900.0, "threshold_a_volts": 1.0, "threshold_b_volts": 0.98,
    "delay_slope_0": 1.0, "delay_slope_1": 2.0, "delay_slope_2": 4.0,
    "delay_ns_0": 14.0, "delay_ns_1": 12.0, "delay_ns_2": 11.0,
    "gap_ns": 6.0, "ready_ns": 150.0, "release_ns": 40.0,
    "white_volts": 0.0, "slow_volts": 0.0, "slow_ns": 300.0,
}


def loop_delay_ns(slope):
    slopes = [PARAMETERS[f"delay_slope_{index}"] for index in range(3)]
    delays = [PARAMETERS[f"delay_ns_{index}"] for index in range(3)]
    return float(np.interp(math.log(slope), np.log(slopes), delays))


def equation_rises(resistance, count):
    """Rising edges of osc, and the moment that shorted rises or None. The first half after the release is
    not held to the ready time; a later half shorter than it raises shorted where it would have ended."""
    rises, moment, memory, flag = [], 100.0 + PARAMETERS["release_ns"], 0.0, None
    for index in range(2 * count):
        half = "ab"[index % 2]
        if half == "a":
            rises.append(moment)
        cs, sensor = PARAMETERS[f"cs_{half}_farads"], PARAMETERS["sensor_farads"]
        total = cs + sensor
        start = (cs * PARAMETERS[f"stack_{half}_volts"] + sensor * memory) / total
        tau = resistance * total * 1e9
        lift = 1 + PARAMETERS["switch_ohm"] / resistance
        threshold = PARAMETERS[f"threshold_{half}_volts"]
        delay = loop_delay_ns(threshold / tau * 1e3)
        memory = threshold / lift * math.exp(-delay / tau) * math.exp(-PARAMETERS["gap_ns"] / (resistance * sensor * 1e9))
        length = tau * math.log(lift * start / threshold) + delay + PARAMETERS["gap_ns"]
        ready = PARAMETERS["ready_ns"] if index else 0.0
        if length < ready and flag is None:
            flag = (moment + length) * 1e-9
        moment += max(length, ready)
    return np.array(rises) * 1e-9, flag


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("resistance", [50e3, 100e3, 200e3, 5e3])
def test_model_follows_its_equations(compiled, resistance):
    found = model.model_rises(compiled, PARAMETERS, resistance, 6)
    assert found == pytest.approx(equation_rises(resistance, 6)[0], abs=2e-12)


def shorted_rises(compiled, resistance):
    """The moments that the model's shorted output rises, as period_bench prints them."""
    settings = [f"+{name}={value:.9g}" for name, value in PARAMETERS.items()]
    run = subprocess.run(["vvp", "-n", str(compiled), f"+resistance_ohm={resistance:g}", "+rises=6", *settings],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    return [float(line.split()[1]) * 1e-9 for line in run.stdout.splitlines() if line.startswith("shorted ")]


@pytest.mark.parametrize("resistance", [50e3, 10e3, 5e3, 0.0])
def test_model_raises_shorted_where_a_half_would_end_before_readiness(compiled, resistance):
    _, flag = equation_rises(max(resistance, 1.0), 6)
    found = shorted_rises(compiled, resistance)
    if flag is None:
        assert found == []
    else:
        assert found == pytest.approx([flag], abs=2e-12)


def test_model_noise_is_repeatable_by_seed(compiled):
    noisy = dict(PARAMETERS, white_volts=1e-3, slow_volts=1e-3)
    first = model.model_rises(compiled, noisy, 100e3, 20, noise=True, seed=3)
    again = model.model_rises(compiled, noisy, 100e3, 20, noise=True, seed=3)
    other = model.model_rises(compiled, noisy, 100e3, 20, noise=True, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def window_spread(compiled, parameters, periods, windows=200, seed=5):
    """The spread of single periods and of periods averaged over windows of a given length."""
    rises = model.model_rises(compiled, parameters, 100e3, windows * periods + 1, noise=True, seed=seed)
    single = np.diff(rises)
    averaged = (rises[periods::periods] - rises[:-periods:periods]) / periods
    return np.std(single), np.std(averaged)


def test_white_threshold_noise_averages_out(compiled):
    single, averaged = window_spread(compiled, dict(PARAMETERS, white_volts=2e-3, slow_volts=0.0), 16)
    assert averaged < 0.3 * single


def test_slow_threshold_noise_is_shared_between_crossings(compiled):
    single, averaged = window_spread(compiled, dict(PARAMETERS, white_volts=0.0, slow_volts=2e-3, slow_ns=2e5), 16)
    assert averaged > 0.7 * single


def test_idle_table_replays_the_idle_half(halves):
    data = boost_record(100e3)
    table, tail = model.idle_table(data, VOLTS, "a")
    numbers = [float(value) for value in table.split(",")]
    moments, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(moments) > 0)
    assert moments[-1] == 1000
    # T rests at Vc between the halves of the synthetic record, and the table ends as the zero switch opens
    assert values[-1] == pytest.approx(VC, abs=1e-3)
    assert 0.0 <= tail < 0.05


def test_idle_table_needs_a_steady_idle():
    data = boost_record(100e3, halves=2)
    with pytest.raises(model.ModelError):
        model.idle_table(data, VOLTS, "a")
