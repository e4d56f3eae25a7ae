import numpy as np
import pytest

from ensora import measure, post, ready, waveform

VOLTS = 1.8
STEP = 1e-9
RELEASE = 0.958e-6
# Steady period, and a third period 12 ns longer, so that any other period taken for it misses
STEADY = 1.018e-6
SPANS = np.array([1.021, 1.019, 1.030, 1.0185, 1.018, 1.018, 1.018, 1.018, 1.018, 1.018]) * 1e-6


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def high(time, intervals, volts=VOLTS, ramp=2e-9):
    """High during each interval, with linear edges centred on its ends, so that the crossings at half level are exact."""
    points, levels = [time[0] - 1.0], [0.0]
    for start, stop in intervals:
        if start <= time[0]:
            levels[0] = volts
        else:
            points += [start - ramp / 2, start + ramp / 2]
            levels += [0.0, volts]
        points += [stop - ramp / 2, stop + ramp / 2]
        levels += [volts, 0.0]
    return np.interp(time, points, levels)


def write_record(folder, name, columns):
    with open(folder / name, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")


def write_run(folder, commands, temperatures, log_extra=""):
    control = "\n".join(commands)
    (folder / "run.sp").write_text(f"bench\n.param rsense=100k\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    lines = [f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000" for temperature in temperatures]
    (folder / "run.log").write_text("Circuit: bench\n" + "\n".join(lines) + "\n" + log_extra)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VOLTS))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def woken_columns(stop, spans=SPANS, first_half=0.39e-6, second_half=0.51e-6, glitch=None, doubled_half=False,
                  shift_a=None, shift_b=None):
    """A wake as the core runs it: a 45 ns wake pulse on both halves, the latch held until RELEASE, then A, B, A, B."""
    time = grid(stop)
    rises = RELEASE + first_half + second_half + np.concatenate([[0], np.cumsum(spans)])
    rises = rises[rises < stop]
    falls = rises + np.append(spans, spans[-1])[:len(rises)] / 2
    a = [(0.202e-6, 0.247e-6), (RELEASE - 0.5e-9, RELEASE + first_half)] + [(rise, fall) for rise, fall in zip(rises, falls)]
    b = [(0.202e-6, 0.247e-6), (RELEASE + first_half, rises[0])] + [(fall, rise) for fall, rise in zip(falls, rises[1:])]
    if doubled_half:
        a.insert(2, (RELEASE + first_half + 5e-9, rises[0] - 5e-9))
        del b[1]
    osc = [(0, 0.203e-6), (0.247e-6, RELEASE + first_half)] + [(rise, fall) for rise, fall in zip(rises, falls)]
    osc = high(time, osc)
    if glitch is not None:
        osc[(time >= glitch) & (time < glitch + 20e-9)] = VOLTS - osc[(time >= glitch) & (time < glitch + 20e-9)]
    columns = {
        "time": time,
        "v(osc)": osc,
        "v(en)": high(time, [(0.2e-6, stop + 1)]),
        "v(supply)": np.full_like(time, VOLTS),
        "v(xcore.rst)": high(time, [(0, RELEASE)]),
        **switch_columns(time, a, b, shift_a, shift_b),
        **ready_columns(time, a, b),
        "v(xcore.xphase.r)": high(time, [(0.2027e-6, 0.2472e-6)]),
        "v(xcore.xphase.s)": high(time, [(0, RELEASE)]),
    }
    return columns, rises


def on_grid(moment):
    """The next sample at or after a moment."""
    return np.ceil(moment / STEP - 1e-6) * STEP


def switches(time, stacks, shift=None):
    """Every switch gate of a half from its STACK intervals, each close 3 to 10 ns after the opening it follows.

    At a tenth of the supply the 2 ns ramps widen each interval by 0.8 ns at both ends, so the smallest break
    is 3 - 1.6 = 1.4 ns, between the C1 bottom switch and STACK and between SNS and the C1 bottom switch."""
    nanosecond = 1e-9
    shift = shift or {}
    # Edges on the sample grid, so that interpolation between samples finds the ramps' crossings exactly
    stacks = [(on_grid(start), on_grid(stop)) for start, stop in stacks]
    ends = [stop for _, stop in stacks]
    idle = [(stop + 3 * nanosecond, start - 3 * nanosecond) for (_, stop), (start, _) in zip(stacks, stacks[1:])]
    windows = {
        "stk": stacks,
        "con": [(start + 4 * nanosecond, stop) for start, stop in stacks],
        "gnd": [(0, stacks[0][0] - 3 * nanosecond)] + idle + [(ends[-1] + 3 * nanosecond, time[-1] + 1)],
        "shr": [(end + 60 * nanosecond, end + 160 * nanosecond) for end in ends],
        "settle": [(end + 110 * nanosecond, end + 160 * nanosecond) for end in ends],
        "chg": [(end + 10 * nanosecond, end + 50 * nanosecond) for end in ends],
        "clr": [(end + 10 * nanosecond, end + 50 * nanosecond) for end in ends],
    }
    for name, (index, moved) in shift.items():
        windows[name] = list(windows[name])
        windows[name][index] = moved
    on = {name: high(time, intervals) for name, intervals in windows.items()}
    return {
        "gnd": on["gnd"], "stk": on["stk"], "stk_b": VOLTS - on["stk"], "shr": on["shr"], "shr_b": VOLTS - on["shr"],
        "settle": on["settle"], "settle_b": VOLTS - on["settle"], "con": on["con"], "con_b": VOLTS - on["con"],
        "chg_b": VOLTS - on["chg"], "clr": on["clr"],
    }


def switch_columns(time, a, b, shift_a=None, shift_b=None):
    columns = {}
    for half, stacks, shift in (("a", a, shift_a), ("b", b, shift_b)):
        for name, value in switches(time, stacks, shift).items():
            net = name.replace("_b", f"_{half}_b") if name.endswith("_b") else f"{name}_{half}"
            columns[f"v(xcore.{net})"] = value
    return columns


# Each half's zero switch closes 110 ns after its crossing, with the settling gate, and its comparator's gate
# is then 10 mV off and settles with a 30 ns time constant. T sits on C2's top plate.
ZERO_CLOSE = 110e-9
GATE_ERROR = 10e-3
GATE_TAU = 30e-9


def ready_columns(time, a, b):
    columns = {}
    for half, stacks in (("a", a), ("b", b)):
        stacks = [(on_grid(start), on_grid(stop)) for start, stop in stacks]
        starts, ends = [start for start, _ in stacks] + [time[-1] + 1], [stop for _, stop in stacks]
        zero = [(0, starts[0])] + [(end + ZERO_CLOSE, start) for end, start in zip(ends, starts[1:])]
        gate = np.full_like(time, 0.75)
        for end, start in zip(ends, starts[1:]):
            inside = (time >= end + ZERO_CLOSE) & (time < start)
            gate[inside] += GATE_ERROR * np.exp(-(time[inside] - end - ZERO_CLOSE) / GATE_TAU)
        columns[f"v(xcore.zero_{half})"] = high(time, zero)
        columns[f"v(xcore.xcomparator_{half}.gate)"] = gate
        columns[f"v(xcore.t{half})"] = np.full_like(time, 0.98)
        columns[f"v(xcore.xboost.m{half})"] = np.full_like(time, 0.98)
    return columns


def write_wake(folder, stop=13e-6, **options):
    columns, rises = woken_columns(stop, **options)
    write_record(folder, "wake.dat", columns)
    write_run(folder, [f"tran 1n {stop * 1e6:g}u", "wrdata wake.dat v(osc)"], [27])
    return columns, rises


def test_wake_takes_the_third_true_period(run):
    write_wake(run)
    found = post.figures("wake")
    steady = SPANS[4:].mean()
    assert found["third_period_error_pct"] == pytest.approx((1.030e-6 - steady) / steady * 100, rel=1e-3)
    assert found["steady_period_us"] == pytest.approx(steady * 1e6, rel=1e-6)
    assert found["frequency_mhz"] == pytest.approx(1e-6 / steady, rel=1e-6)
    assert found["first_halves_alternate"] == 1
    assert found["set_reset_overlap_ns"] == pytest.approx(0, abs=1e-6)


def test_wake_times_each_half_ready(run):
    _, rises = write_wake(run)
    found = post.figures("wake")
    # Crossings lie up to one sample before the grid on which the synthetic switches move
    zeroing = (ZERO_CLOSE + GATE_TAU * np.log(GATE_ERROR / (ready.TOLERANCE * VOLTS))) * 1e9
    assert found["ready_zeroing_ns"] == pytest.approx(zeroing + 0.5, abs=0.5)
    assert found["ready_ns"] == found["ready_zeroing_ns"]
    # SHARE and the settling gate open 160 ns after the crossing, and their 2 ns ramps pass a tenth of the
    # supply 0.8 ns later
    assert found["ready_settling_ns"] == pytest.approx(160.8 + 0.5, abs=0.5)
    assert found["settled_offset_mv"] == pytest.approx(0, abs=1e-9)
    # The halves that end from the second true rising edge of osc on and have a following crossing
    assert found["halves_timed"] == 2 * len(rises) - 3


def test_wake_fails_when_t_leaves_the_settling_gate_off_vc(run):
    columns, _ = woken_columns(13e-6)
    columns["v(xcore.tb)"] = columns["v(xcore.tb)"] + 2e-3
    write_record(run, "wake.dat", columns)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
    with pytest.raises(measure.MeasureError, match="never completed"):
        post.figures("wake")


def test_wake_ignores_a_narrow_osc_pulse_after_the_release(run):
    write_wake(run, glitch=RELEASE + 0.1e-6)
    assert post.figures("wake")["third_period_error_pct"] == pytest.approx((1.030e-6 - SPANS[4:].mean()) / SPANS[4:].mean() * 100, rel=1e-3)


def test_wake_with_a_half_that_follows_itself_does_not_alternate(run):
    write_wake(run, doubled_half=True)
    assert post.figures("wake")["first_halves_alternate"] == 0


def test_wake_measures_set_and_reset_overlap(run):
    columns, rises = woken_columns(13e-6)
    time = columns["time"]
    columns["v(xcore.xphase.r)"] = high(time, [(rises[2] - 2e-9, rises[2] + 1e-9)])
    columns["v(xcore.xphase.s)"] = high(time, [(0, RELEASE), (rises[2], rises[2] + 3e-9)])
    write_record(run, "wake.dat", columns)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
    assert post.figures("wake")["set_reset_overlap_ns"] == pytest.approx(1.0, abs=0.01)


def test_wake_switches_break_before_make(run):
    write_wake(run)
    found = post.figures("wake")
    assert {name: value for name, value in found.items() if name.startswith("overlap_")} == {
        "overlap_gnd_stack_ns": 0, "overlap_sns_gnd_ns": 0, "overlap_share_stack_ns": 0,
        "overlap_charge_share_ns": 0, "overlap_sns_sns_ns": 0}
    assert found["smallest_break_ns"] == pytest.approx(1.4, abs=0.01)


def test_wake_takes_the_worst_switch_overlap_of_either_half(run):
    _, rises = woken_columns(13e-6)
    rises, falls = on_grid(rises), on_grid(rises + np.append(SPANS, SPANS[-1])[:len(rises)] / 2)
    # SHARE reopened before a STACK of A (which starts at a rise of osc) and of B (at a fall), 5 or 2 ns into it
    deep = {"a": (rises[3] - 100e-9, rises[3] + 5e-9), "b": (falls[5] - 100e-9, falls[5] + 5e-9)}
    shallow = {"a": (rises[3] - 100e-9, rises[3] + 2e-9), "b": (falls[5] - 100e-9, falls[5] + 2e-9)}
    for first, second in ((deep, shallow), (shallow, deep)):
        columns, _ = woken_columns(13e-6, shift_a={"shr": (4, first["a"])}, shift_b={"shr": (6, second["b"])})
        write_record(run, "wake.dat", columns)
        write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
        found = post.figures("wake")
        assert found["overlap_share_stack_ns"] == pytest.approx(6.6, abs=0.02)
        assert found["overlap_gnd_stack_ns"] == 0
        assert found["smallest_break_ns"] == pytest.approx(-6.6, abs=0.02)


def test_wake_measures_the_overlap_of_the_two_ts_on_sns(run):
    columns, rises = woken_columns(13e-6)
    time = columns["time"]
    columns["v(xcore.con_b)"] = np.maximum(columns["v(xcore.con_b)"], high(time, [(on_grid(rises[4]) - 1e-9, on_grid(rises[4]) + 6e-9)]))
    columns["v(xcore.con_b_b)"] = VOLTS - columns["v(xcore.con_b)"]
    write_record(run, "wake.dat", columns)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
    assert post.figures("wake")["overlap_sns_sns_ns"] == pytest.approx(3.6, abs=0.02)


def test_wake_fails_when_osc_stays_in_the_threshold_band(run):
    columns, _ = woken_columns(13e-6)
    columns["v(osc)"] = VOLTS / 2 + 0.05 * np.sin(2 * np.pi * columns["time"] / 1e-6)
    write_record(run, "wake.dat", columns)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
    with pytest.raises(measure.MeasureError, match="rising edges of osc"):
        post.figures("wake")


@pytest.mark.parametrize("damage, message", [
    (lambda columns: columns.update({"v(en)": np.zeros_like(columns["time"])}), "EN rose 0"),
    (lambda columns: columns.update({"v(supply)": np.full_like(columns["time"], 1.98)}), "supply"),
    (lambda columns: columns.update({"v(xcore.rst)": np.full_like(columns["time"], VOLTS)}), "rst fell 0"),
    (lambda columns: columns.pop("v(xcore.stk_b)"), "stk_b"),
    (lambda columns: columns.pop("v(xcore.settle_a_b)"), "settle_a_b"),
    (lambda columns: columns.pop("v(xcore.xcomparator_b.gate)"), "xcomparator_b.gate"),
    (lambda columns: columns.pop("v(xcore.xboost.ma)"), "xboost.ma"),
])
def test_wake_fails_on_a_broken_record(run, damage, message):
    columns, _ = woken_columns(13e-6)
    damage(columns)
    write_record(run, "wake.dat", columns)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [27])
    with pytest.raises((measure.MeasureError, waveform.WaveformError), match=message):
        post.figures("wake")


def test_wake_fails_on_a_record_cut_short(run):
    write_wake(run)
    write_run(run, ["tran 1n 14u", "wrdata wake.dat v(osc)"], [27])
    with pytest.raises(measure.MeasureError, match="before the deck's stop time"):
        post.figures("wake")


def test_wake_fails_at_another_temperature(run):
    write_wake(run)
    write_run(run, ["tran 1n 13u", "wrdata wake.dat v(osc)"], [85])
    with pytest.raises(measure.MeasureError, match="85 C"):
        post.figures("wake")


def test_wake_fails_on_a_garbled_record(run):
    write_wake(run)
    text = (run / "wake.dat").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (run / "wake.dat").write_text("\n".join(text))
    with pytest.raises(waveform.WaveformError):
        post.figures("wake")


def test_wake_fails_on_initial_conditions_for_lost_nodes(run):
    write_wake(run)
    with open(run / "run.log", "a") as log:
        log.write("Warning : IC on non-existent node - xcore.xphase.qa, ignored\n")
    with pytest.raises(measure.MeasureError, match="xcore.xphase.qa"):
        post.figures("wake")


def write_conversion(folder, code, spans=SPANS, fall=9.5e-6, stop=10e-6):
    columns, rises = woken_columns(stop, spans=spans)
    time = columns["time"]
    columns["v(en)"] = high(time, [(0.2e-6, fall)])
    columns["v(valid)"] = high(time, [(fall, stop + 1)])
    columns["v(fault)"] = np.zeros_like(time)
    for bit in range(20):
        columns[f"v(code{bit})"] = np.full_like(time, VOLTS * ((code >> bit) & 1))
    for name in ("v(xcore.stk_a)", "v(xcore.stk_b)", "v(xcore.xphase.r)", "v(xcore.xphase.s)"):
        columns.pop(name)
    write_record(folder, "conversion.dat", columns)
    write_run(folder, [f"tran 1n {stop * 1e6:g}u", "wrdata conversion.dat v(osc)"], [27])
    return rises


@pytest.mark.parametrize("fall, first", [(8.5e-6, 3), (7.5e-6, 2)])
def test_conversion_takes_the_last_periods_before_en_fell(run, fall, first):
    period = SPANS[first - 1:first + 3].mean()
    code = round(4 * period * 32e6)
    write_conversion(run, code, fall=fall)
    found = post.figures("conversion")
    assert found["period_us"] == pytest.approx(period * 1e6, rel=1e-6)
    assert found["code"] == code
    assert found["code_error_counts"] == pytest.approx(abs(code - 4 * period * 32e6), abs=1e-6)
    assert found["first_counted_edge"] == first


def test_conversion_without_valid_fails(run):
    write_conversion(run, 130)
    text = (run / "conversion.dat").read_text().replace("v(valid)", "v(other)")
    (run / "conversion.dat").write_text(text)
    with pytest.raises(waveform.WaveformError):
        post.figures("conversion")


def test_conversion_fails_when_en_falls_during_the_count(run):
    write_conversion(run, 130, fall=5e-6)
    with pytest.raises(measure.MeasureError, match="before EN fell"):
        post.figures("conversion")


def settled_columns(period, volts, stop=7.5e-6, first=1.3e-6):
    time = grid(stop)
    rises = 0.4e-6 + np.concatenate([[0, first], first + period * np.arange(1, 10)])
    rises = rises[rises < stop]
    return {
        "time": time,
        "v(osc)": high(time, [(rise, rise + period / 2) for rise in rises], volts),
        "v(en)": np.full_like(time, volts),
        "v(supply)": np.full_like(time, volts),
    }


def write_two_runs(folder, bench, names, periods, volts, temperatures):
    commands = []
    for name, period, supply in zip(names, periods, volts):
        write_record(folder, f"{bench}_{name}.dat", settled_columns(period, supply))
        commands += ["reset", "tran 1n 7.5u", f"wrdata {bench}_{name}.dat v(osc) v(en) v(supply)"]
    write_run(folder, commands, temperatures)


@pytest.mark.parametrize("low, high_period", [(1.0221e-6, 1.0165e-6), (1.0165e-6, 1.0221e-6)])
def test_supply_sensitivity_in_both_orders(run, low, high_period):
    write_two_runs(run, "supply", ("low", "high"), (low, high_period), (1.62, 1.98), [27, 27])
    found = post.figures("supply")
    assert found["period_low_us"] == pytest.approx(low * 1e6, rel=1e-6)
    assert found["period_high_us"] == pytest.approx(high_period * 1e6, rel=1e-6)
    expected = abs(high_period - low) / ((low + high_period) / 2) / 0.36 * 100
    assert found["sensitivity_pct_per_v"] == pytest.approx(expected, rel=1e-3)


def test_supply_fails_with_one_supply_in_both_runs(run):
    write_two_runs(run, "supply", ("low", "high"), (1.0165e-6, 1.0165e-6), (1.98, 1.98), [27, 27])
    with pytest.raises(measure.MeasureError, match="not at 1.62 V"):
        post.figures("supply")


def test_supply_fails_at_another_temperature(run):
    write_two_runs(run, "supply", ("low", "high"), (1.0221e-6, 1.0165e-6), (1.62, 1.98), [27, -20])
    with pytest.raises(measure.MeasureError, match="supply_high.dat ran at -20 C"):
        post.figures("supply")


def test_supply_fails_when_the_period_is_still_moving(run):
    write_two_runs(run, "supply", ("low", "high"), (1.0221e-6, 1.0165e-6), (1.62, 1.98), [27, 27])
    columns = settled_columns(1.0221e-6, 1.62)
    rises = 0.4e-6 + np.cumsum([0, 1.3e-6, 1.020e-6, 1.021e-6, 1.022e-6, 1.023e-6, 1.024e-6])
    columns["v(osc)"] = high(columns["time"], [(rise, rise + 0.5e-6) for rise in rises], 1.62)
    write_record(run, "supply_low.dat", columns)
    with pytest.raises(measure.MeasureError, match="still moving"):
        post.figures("supply")


def test_supply_fails_when_en_drops(run):
    write_two_runs(run, "supply", ("low", "high"), (1.0221e-6, 1.0165e-6), (1.62, 1.98), [27, 27])
    columns = settled_columns(1.0165e-6, 1.98)
    columns["v(en)"][2000:2100] = 0
    write_record(run, "supply_high.dat", columns)
    with pytest.raises(measure.MeasureError, match="EN"):
        post.figures("supply")


def test_supply_fails_when_the_log_misses_an_analysis(run):
    write_two_runs(run, "supply", ("low", "high"), (1.0221e-6, 1.0165e-6), (1.62, 1.98), [27])
    with pytest.raises(measure.MeasureError, match="reports 1 analyses"):
        post.figures("supply")


@pytest.mark.parametrize("cold, hot", [(1.0150e-6, 1.0200e-6), (1.0200e-6, 1.0150e-6)])
def test_drift_in_both_orders(run, cold, hot):
    write_two_runs(run, "drift", ("cold", "hot"), (cold, hot), (VOLTS, VOLTS), [-20, 85])
    found = post.figures("drift")
    assert found["period_cold_us"] == pytest.approx(cold * 1e6, rel=1e-6)
    assert found["period_hot_us"] == pytest.approx(hot * 1e6, rel=1e-6)
    assert found["tempco_ppm_per_c"] == pytest.approx(abs(hot - cold) / ((hot + cold) / 2) / 105 * 1e6, rel=1e-3)


@pytest.mark.parametrize("temperatures", [[27, 27], [85, -20], [-20, 27]])
def test_drift_fails_at_other_temperatures(run, temperatures):
    write_two_runs(run, "drift", ("cold", "hot"), (1.0150e-6, 1.0200e-6), (VOLTS, VOLTS), temperatures)
    with pytest.raises(measure.MeasureError, match="ran at"):
        post.figures("drift")


def test_drift_fails_at_another_supply(run):
    write_two_runs(run, "drift", ("cold", "hot"), (1.0150e-6, 1.0200e-6), (VOLTS, 1.62), [-20, 85])
    with pytest.raises(measure.MeasureError, match="supply"):
        post.figures("drift")


ACTIVE_SHARES = {"enable": 0.01, "bias": 0.09, "comparator_a": 0.06, "comparator_b": 0.05, "phase": 0.09, "boost": 0.70}


def write_active(folder, current, stop=8e-6, shares=ACTIVE_SHARES):
    columns, rises = woken_columns(stop)
    for name in ("v(xcore.stk_a)", "v(xcore.stk_b)", "v(xcore.xphase.r)", "v(xcore.xphase.s)"):
        columns.pop(name)
    ripple = 20e-6 * np.sin(2 * np.pi * (columns["time"] - rises[0]) / STEADY)
    columns["i(vsupply)"] = -(current + ripple)
    for block, share in shares.items():
        columns[f"i(v.xcore.vmeter_{block})"] = share * (current + ripple)
    write_record(folder, "active.dat", columns)
    write_run(folder, [f"tran 1n {stop * 1e6:g}u", "wrdata active.dat v(osc)"], [27])
    return rises


def test_active_current_and_energy(run):
    write_active(run, 58e-6)
    found = post.figures("active")
    period = SPANS[1:4].mean()
    assert found["supply_current_ua"] == pytest.approx(58, rel=2e-3)
    assert found["energy_per_cycle_pj"] == pytest.approx(VOLTS * 58e-6 * period * 1e12, rel=2e-3)


def test_active_prints_each_block_and_the_comparators(run):
    write_active(run, 50e-6)
    found = post.figures("active")
    assert found["boost_ua"] == pytest.approx(35, rel=2e-3)
    assert found["comparator_a_ua"] == pytest.approx(3, rel=2e-3)
    assert found["comparators_ua"] == pytest.approx(5.5, rel=2e-3)


def test_active_fails_when_the_blocks_do_not_add_up(run):
    write_active(run, 50e-6, shares={**ACTIVE_SHARES, "boost": 0.35})
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        post.figures("active")


def test_active_fails_on_a_current_of_the_wrong_sign(run):
    write_active(run, -58e-6)
    with pytest.raises(measure.MeasureError, match="draws current"):
        post.figures("active")


POWERDOWN_SHARES = {"enable": 0.05, "bias": 0.6, "comparator_a": 0.01, "comparator_b": 0.02, "phase": 0.3, "boost": 0.02}


def write_powerdown(folder, current=9e-9, stop=3e-6, en=None, shares=POWERDOWN_SHARES):
    time = grid(stop)
    columns = {
        "time": time,
        "i(vsupply)": np.full_like(time, -current) + np.where(time < 1e-6, -1e-6, 0),
        "v(en)": np.zeros_like(time) if en is None else en(time),
        "v(supply)": np.full_like(time, VOLTS),
    }
    for block, share in shares.items():
        columns[f"i(v.xcore.vmeter_{block})"] = np.full_like(time, share * current)
    write_record(folder, "powerdown.dat", columns)
    write_run(folder, ["tran 1n 3u", "wrdata powerdown.dat i(vsupply)"], [27])


def test_powerdown_current_over_the_last_microsecond(run):
    write_powerdown(run)
    assert post.figures("powerdown")["supply_current_na"] == pytest.approx(9.0, rel=1e-6)


def test_powerdown_prints_each_block_share(run):
    write_powerdown(run)
    found = post.figures("powerdown")
    assert found["bias_na"] == pytest.approx(5.4, rel=1e-6)
    assert found["phase_na"] == pytest.approx(2.7, rel=1e-6)
    assert found["comparator_a_na"] == pytest.approx(0.09, rel=1e-6)
    assert found["comparator_b_na"] == pytest.approx(0.18, rel=1e-6)


def test_powerdown_fails_when_the_shares_do_not_add_up(run):
    write_powerdown(run, shares={**POWERDOWN_SHARES, "phase": 0.15})
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        post.figures("powerdown")


def test_powerdown_fails_without_a_block_meter(run):
    write_powerdown(run, shares={block: share for block, share in POWERDOWN_SHARES.items() if block != "boost"})
    with pytest.raises(waveform.WaveformError, match="vmeter_boost"):
        post.figures("powerdown")


def test_powerdown_fails_with_a_negative_current(run):
    write_powerdown(run, current=-9e-9)
    with pytest.raises(measure.MeasureError, match="takes in"):
        post.figures("powerdown")


def test_powerdown_fails_when_cut_short(run):
    write_powerdown(run, stop=2.5e-6)
    with pytest.raises(measure.MeasureError, match="stop time"):
        post.figures("powerdown")


def test_powerdown_fails_when_en_rises(run):
    write_powerdown(run, en=lambda time: high(time, [(1.5e-6, 1.6e-6)]))
    with pytest.raises(measure.MeasureError, match="EN rose 1"):
        post.figures("powerdown")


def headroom_columns(stop=20e-6, falls=(5.2e-6, 10.6e-6, 16.1e-6), restart=2e-6, gate_dips=(0.15, 0.12)):
    time = grid(stop)
    dip = np.exp(-((time - 6e-6) / 50e-9) ** 2)
    starts = [0.2e-6] + [fall + restart for fall in falls]
    stops = list(falls) + [stop + 1]
    return {
        "time": time,
        "en": high(time, list(zip(starts, stops))),
        "osc": high(time, [(rise, rise + 0.5e-6) for rise in np.arange(1.8e-6, stop, 1.0e-6)]),
        "supply": np.full_like(time, VOLTS),
        "vdda": np.full_like(time, VOLTS - 1e-4),
        "xcore.ta": VOLTS / 2 + (VOLTS / 2 + 0.27) * np.cos(2 * np.pi * time / 0.5e-6),
        "sns": -0.12 * np.ones_like(time),
        "xcore.xcomparator_a.gate": 0.7 - (0.7 + gate_dips[0]) * dip,
        "xcore.xcomparator_b.gate": 0.7 - (0.7 + gate_dips[1]) * dip,
    }


def write_headroom(folder, columns, stop="20u"):
    write_record(folder, "headroom.dat", columns)
    write_run(folder, [f"tran 1n {stop}", "wrdata headroom.dat allv"], [27])


def test_headroom_excursion(run, capsys):
    write_headroom(run, headroom_columns())
    found = post.figures("headroom")
    assert found["excursion_v"] == pytest.approx(0.27, abs=1e-3)
    assert found["nodes_checked"] == 8
    assert "xcore.ta" in capsys.readouterr().err


@pytest.mark.parametrize("gate_dips", [(0.15, 0.12), (0.12, 0.15)])
def test_headroom_gate_excursion_takes_the_worse_comparator(run, gate_dips):
    write_headroom(run, headroom_columns(gate_dips=gate_dips))
    assert post.figures("headroom")["gate_excursion_v"] == pytest.approx(0.15, abs=1e-4)


def test_headroom_fails_without_a_comparator_gate(run):
    columns = headroom_columns()
    columns.pop("xcore.xcomparator_b.gate")
    write_headroom(run, columns)
    with pytest.raises(waveform.WaveformError, match="xcomparator_b.gate"):
        post.figures("headroom")


def test_headroom_fails_on_a_record_cut_after_its_first_row(run):
    columns = headroom_columns()
    write_headroom(run, {name: values[:1] for name, values in columns.items()})
    with pytest.raises(measure.MeasureError, match="stop time"):
        post.figures("headroom")


@pytest.mark.parametrize("options", [{"falls": (5.2e-6, 10.6e-6)}, {"restart": 1.0e-6}])
def test_headroom_fails_when_en_does_not_follow_the_deck(run, options):
    write_headroom(run, headroom_columns(**options))
    with pytest.raises(measure.MeasureError, match="EN"):
        post.figures("headroom")


JITTER_COMMANDS = ["tran 1n 7u", "wrdata jitter.dat v(osc)", "noise v(gate) vnoise_input dec 20 100k 100g", "op",
                   "foreach offset 0.2 0.3", "ac lin 1 1meg 1meg", "end", "ac dec 10 1k 10g",
                   "noise v(second) vnoise_input dec 20 100k 100g"]


def write_jitter(folder, slopes, noise="0.3", sampled="0.1", gain="500", analyses=7, stop=7e-6):
    columns, rises = woken_columns(stop)
    time = columns["time"]
    for name in ("v(xcore.stk_a)", "v(xcore.stk_b)", "v(xcore.xphase.r)", "v(xcore.xphase.s)"):
        columns.pop(name)
    threshold = 0.53 * VOLTS
    ta = np.full_like(time, VOLTS)
    con = np.zeros_like(time)
    # T falls through the threshold with a given slope until A's half ends, then drops and restarts high.
    for index, end in enumerate(rises + SPANS[:len(rises)] / 2):
        slope = slopes[index % len(slopes)]
        ramp = (time > end - 200e-9) & (time <= end)
        ta[ramp] = threshold + slope * (time[ramp] - end)
        con[ramp] = VOLTS
        ta[(time > end) & (time < end + 10e-9)] = threshold - 0.2
    columns["v(xcore.ta)"] = ta
    columns["v(xcore.con_a)"] = con
    write_record(folder, "jitter.dat", columns)
    figures = f"comparator_noise_mv = {noise}\nsampled_noise_mv = {sampled}\ndecision_gain = {gain}\n"
    write_run(folder, JITTER_COMMANDS, [27] * analyses, figures)
    return rises


@pytest.mark.parametrize("slopes", [(-1.2e6, -1.0e6), (-1.0e6, -1.2e6)])
def test_jitter_takes_the_shallowest_slope_in_both_orders(run, slopes):
    write_jitter(run, slopes)
    found = post.figures("jitter")
    thermal = np.sqrt(2 * 1.380649e-23 * 300.15 / (12 * 10 / 22 * 1.07e-12 + 2e-12))
    total = np.sqrt(0.3e-3 ** 2 + 0.1e-3 ** 2 + thermal ** 2)
    period = SPANS[1:4].mean()
    assert found["threshold_slope_v_per_us"] == pytest.approx(-1.0, rel=1e-3)
    assert found["sampled_noise_mv"] == pytest.approx(0.1, rel=1e-9)
    assert found["total_noise_mv"] == pytest.approx(total * 1e3, rel=1e-6)
    assert found["period_jitter_pct"] == pytest.approx(np.sqrt(2) * total / 1.0e6 / period * 100, rel=2e-3)


@pytest.mark.parametrize("noise", ["nan", "inf", "-0.296", "0", "n/a"])
@pytest.mark.parametrize("which", ["noise", "sampled"])
def test_jitter_fails_on_a_broken_noise_figure(run, noise, which):
    write_jitter(run, (-1.0e6,), **{which: noise})
    with pytest.raises(measure.MeasureError):
        post.figures("jitter")


@pytest.mark.parametrize("name", ["comparator_noise_mv", "sampled_noise_mv", "decision_gain"])
def test_jitter_fails_without_a_figure(run, name):
    write_jitter(run, (-1.0e6,))
    (run / "run.log").write_text((run / "run.log").read_text().replace(f"{name} =", "other ="))
    with pytest.raises(measure.MeasureError, match=name):
        post.figures("jitter")


def test_jitter_fails_when_the_comparator_loop_stayed_closed(run):
    write_jitter(run, (-1.0e6,), gain="0.0046")
    with pytest.raises(measure.MeasureError, match="not open"):
        post.figures("jitter")


def test_jitter_counts_the_analyses_of_a_loop(run):
    write_jitter(run, (-1.0e6,), analyses=6)
    with pytest.raises(measure.MeasureError, match="7"):
        post.figures("jitter")


def write_linearity(folder, periods, flagged=()):
    commands = []
    for kilohms, period in zip((50, 100, 200), periods):
        stop = RELEASE + 1e-6 + 8 * period
        columns, _ = woken_columns(stop, spans=np.full(10, period))
        for name in ("v(xcore.stk_a)", "v(xcore.stk_b)", "v(xcore.xphase.r)", "v(xcore.xphase.s)"):
            columns.pop(name)
        flag = [(RELEASE + 0.5e-6, stop + 1)] if kilohms in flagged else []
        columns["v(shorted)"] = high(columns["time"], flag)
        write_record(folder, f"linearity_{kilohms}k.dat", columns)
        commands += ["reset", f"tran 1n {stop * 1e9:.0f}n", f"wrdata linearity_{kilohms}k.dat v(osc)"]
    write_run(folder, commands, [27] * 3)


def test_linearity_of_a_bent_line(run):
    periods = np.array([0.55e-6, 1.02e-6, 2.05e-6])
    write_linearity(run, periods)
    found = post.figures("linearity")
    assert [found[f"period_{kilohms}k_us"] for kilohms in (50, 100, 200)] == pytest.approx(periods * 1e6, rel=1e-6)
    assert found["nonlinearity_pct"] == pytest.approx(measure.nonlinearity_pct([50e3, 100e3, 200e3], periods), rel=1e-6)
    assert found["flagged_runs"] == 0


def test_linearity_counts_the_runs_that_raised_the_flag(run):
    write_linearity(run, np.array([0.55e-6, 1.02e-6, 2.05e-6]), flagged=(50, 200))
    assert post.figures("linearity")["flagged_runs"] == 2


def test_linearity_fails_without_the_flag(run):
    write_linearity(run, np.array([0.55e-6, 1.02e-6, 2.05e-6]))
    data = waveform.read(run / "linearity_100k.dat", ["v(shorted)"])
    data.pop("v(shorted)")
    write_record(run, "linearity_100k.dat", data)
    with pytest.raises((measure.MeasureError, waveform.WaveformError)):
        post.figures("linearity")


# The short bench's run: the period shorted, the controller's two conversions, the period at 10 kOhm.
# EN's high intervals, rst's, and the flag rising 200 ns after each release.
SHORT_STOP = 14.8e-6
SHORT_EN = [(0.1e-6, 3.1e-6), (5.2e-6, 6.3e-6), (8.3e-6, 9.4e-6), (11.8e-6, SHORT_STOP + 1)]
SHORT_RELEASES = [1.0e-6, 6.0e-6, 9.1e-6, 12.6e-6]
SHORT_FLAGS = [(1.2e-6, 3.3e-6), (6.2e-6, 6.5e-6), (9.3e-6, 9.6e-6), (12.8e-6, SHORT_STOP + 1)]
SHORT_FAULT = [(6.3e-6, 8.3e-6), (9.4e-6, SHORT_STOP + 1)]


def write_short(folder, periods, flags=SHORT_FLAGS, fault=SHORT_FAULT, valid=(), en=SHORT_EN):
    time = grid(SHORT_STOP)
    stops = [min(stop, SHORT_STOP) for _, stop in SHORT_EN]
    osc = []
    for part, period in zip((0, 3), periods):
        rise = SHORT_RELEASES[part] + 0.06e-6
        while rise + period / 2 < stops[part]:
            osc.append((rise, rise + period / 2))
            rise += period
    rst = [(0, SHORT_RELEASES[0])] + [(stop, release) for stop, release in zip(stops, SHORT_RELEASES[1:])]
    columns = {
        "time": time,
        "v(osc)": high(time, osc),
        "v(en)": high(time, en),
        "v(supply)": np.full_like(time, VOLTS),
        "v(xcore.rst)": high(time, rst),
        "v(shorted)": high(time, flags),
        "v(valid)": high(time, valid),
        "v(fault)": high(time, fault),
    }
    write_record(folder, "short.dat", columns)
    write_run(folder, [f"tran 1n {SHORT_STOP * 1e9:.0f}n", "wrdata short.dat v(osc)"], [27])


@pytest.mark.parametrize("periods", [(0.18e-6, 0.21e-6), (0.21e-6, 0.18e-6)])
def test_short_takes_the_longer_period_in_reference_cycles(run, periods):
    write_short(run, periods)
    found = post.figures("short")
    assert [found["period_0k_ns"], found["period_10k_ns"]] == pytest.approx(np.array(periods) * 1e9, rel=1e-6)
    assert found["longest_period_cycles"] == pytest.approx(0.21e-6 * 32e6, rel=1e-6)


def test_short_takes_both_conversions_ending_on_the_flag(run):
    write_short(run, (0.18e-6, 0.21e-6))
    found = post.figures("short")
    assert (found["fault_0k"], found["fault_10k"], found["both_faulted"]) == (1, 1, 1)
    assert found["flag_0k_after_release_ns"] == pytest.approx(200, abs=0.01)
    assert found["flag_10k_after_release_ns"] == pytest.approx(200, abs=0.01)


def test_short_takes_a_10k_fault_from_the_count_without_the_flag(run):
    write_short(run, (0.18e-6, 0.21e-6), flags=SHORT_FLAGS[:2] + SHORT_FLAGS[3:])
    found = post.figures("short")
    assert (found["fault_10k"], found["flag_10k"], found["both_faulted"]) == (1, 0, 1)
    assert "flag_10k_after_release_ns" not in found


@pytest.mark.parametrize("changed, failing", [
    ({"flags": [(1.2e-6, 6.5e-6)] + SHORT_FLAGS[2:]}, "fault_0k"),
    ({"flags": SHORT_FLAGS[:1] + SHORT_FLAGS[2:]}, "fault_0k"),
    ({"fault": SHORT_FAULT[1:]}, "fault_0k"),
    ({"fault": SHORT_FAULT[:1]}, "fault_10k"),
    ({"valid": [(9.4e-6, SHORT_STOP + 1)]}, "fault_10k"),
])
def test_short_counts_a_conversion_that_did_not_end_on_the_flag(run, changed, failing):
    write_short(run, (0.18e-6, 0.21e-6), **changed)
    found = post.figures("short")
    assert found[failing] == 0
    assert found["both_faulted"] == 0


def test_short_fails_when_en_rose_three_times(run):
    write_short(run, (0.18e-6, 0.21e-6), en=SHORT_EN[:2] + SHORT_EN[3:])
    with pytest.raises(measure.MeasureError, match="EN rose 3"):
        post.figures("short")


def test_short_fails_when_its_record_stops_short(run):
    write_short(run, (0.18e-6, 0.21e-6))
    data = waveform.read(run / "short.dat")
    kept = data["time"] < 14e-6
    write_record(run, "short.dat", {name: values[kept] for name, values in data.items()})
    with pytest.raises(measure.MeasureError, match="stops at"):
        post.figures("short")


def test_short_fails_without_its_record(run):
    write_short(run, (0.18e-6, 0.21e-6))
    (run / "short.dat").unlink()
    with pytest.raises((measure.MeasureError, waveform.WaveformError, OSError)):
        post.figures("short")


def test_main_reports_a_failure_on_stderr(run, capsys, monkeypatch):
    assert post.main(["wake"]) == 1
    assert "post wake:" in capsys.readouterr().err
    monkeypatch.setitem(post.BENCHES, "wake", lambda: {"frequency_mhz": float("nan")})
    assert post.main(["wake"]) == 1
    captured = capsys.readouterr()
    assert "frequency_mhz" in captured.err and captured.out == ""


def test_main_prints_figures(run, capsys):
    write_wake(run)
    assert post.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert printed["first_halves_alternate"] == "1"
    assert float(printed["steady_period_us"]) == pytest.approx(SPANS[4:].mean() * 1e6, rel=1e-5)


def test_spice_numbers():
    assert post.spice_number("12u") == pytest.approx(12e-6)
    assert post.spice_number("10.5u") == pytest.approx(10.5e-6)
    assert post.spice_number("1meg") == pytest.approx(1e6)
    assert post.spice_number("2e-6") == pytest.approx(2e-6)
    assert post.spice_number("3ms") == pytest.approx(3e-3)
    with pytest.raises(measure.MeasureError):
        post.spice_number("$&stop")


def pwl(time, points):
    moments, levels = zip(*sorted(points))
    return np.interp(time, moments, levels)


# Halves after the release as (comparator, start, end), and each comparator's zero switch closing this long
# after its own half ends. The switch's gate falls over 1 ns centred on the half's start.
HOLD_HALVES = [("a", 0.8e-6, 1.2e-6), ("b", 1.2e-6, 2.1e-6), ("a", 2.1e-6, 3.0e-6), ("b", 3.0e-6, 3.9e-6),
               ("a", 3.9e-6, 4.8e-6), ("b", 4.8e-6, 5.7e-6)]
ZEROING_DELAY = 0.3e-6


def zeroing_columns(time, halves, delays, steps=None, losses=None, volts=VOLTS):
    """Zero switch, T-to-SNS phase, T and gate of each comparator: both zeroed from 0.25 us after EN at 0.1 us, each
    opened as its half starts, and closed again a set delay after the half ends.

    steps gives each opening's switch charge and losses each hold's leakage, by (comparator, start)."""
    columns = {}
    for name in ("a", "b"):
        zero = [(0, volts), (0.1015e-6, volts), (0.1025e-6, 0), (0.2495e-6, 0), (0.2505e-6, volts)]
        con, node, share, leak = [(0, 0)], [(0, 0.974)], [(0, 0)], [(0, 0)]
        for owner, start, end in halves:
            if owner != name:
                continue
            closed = end + delays[name]
            zero += [(start - 0.5e-9, volts), (start + 0.5e-9, 0), (closed - 0.5e-9, 0), (closed + 0.5e-9, volts)]
            con += [(start + 2.5e-9, 0), (start + 3.5e-9, volts), (end - 0.5e-9, volts), (end + 0.5e-9, 0)]
            # T moves by 0.2 mV while the switch opens, restacks 0.8 V higher, then falls to the threshold.
            node += [(start - 0.5e-9, 0.974), (start + 0.4e-9, 0.9742), (start + 1e-9, 0.9742), (start + 2e-9, 1.7742),
                     (end, 0.95), (end + 10e-9, 0.974)]
            step = (steps or {}).get((name, start), 0.0)
            share += [(start - 0.5e-9, 0), (start + 0.4e-9, step), (closed - 0.5e-9, step), (closed + 0.5e-9, 0)]
            loss = (losses or {}).get((name, start), 0.0)
            leak += [(start + 1e-9, 0), (end - 20e-9, loss), (closed - 0.5e-9, loss), (closed + 0.5e-9, 0)]
        node_values = pwl(time, node + [(time[-1] + 1, 0.974)])
        columns[f"v(xcore.zero_{name})"] = pwl(time, zero + [(time[-1] + 1, zero[-1][1])])
        columns[f"v(xcore.con_{name})"] = pwl(time, con + [(time[-1] + 1, con[-1][1])])
        columns[f"v(xcore.t{name})"] = node_values
        observer = 0.739 + 0.98 * (node_values - 0.974) + pwl(time, share + [(time[-1] + 1, share[-1][1])])
        columns[f"v(observer_gate_{name})"] = observer
        columns[f"v(xcore.xcomparator_{name}.gate)"] = observer - pwl(time, leak + [(time[-1] + 1, leak[-1][1])])
    return columns


def zeroing_time(stop, halves):
    """A 1 ns grid with every corner of the waveforms' edges, so that interpolation between samples is exact."""
    moments = [0.1015e-6, 0.1025e-6, 0.2495e-6, 0.2505e-6]
    for _, start, end in halves:
        moments += list(start + np.arange(-0.5e-9, 4e-9, 0.05e-9)) + list(end + np.arange(-21e-9, 11e-9, 0.5e-9))
        moments += list(end + np.arange(0.1e-6, 0.5e-6, 0.01e-6) - 0.5e-9) + list(end + np.arange(0.1e-6, 0.5e-6, 0.01e-6) + 0.5e-9)
    moments = np.array(moments)
    return np.unique(np.round(np.concatenate([grid(stop), moments[moments < stop]]) * 1e15) / 1e15)


def hold_columns(losses, stop=5.2e-6, apart=0.0):
    """A run at 200 kOhm: EN rises at 0.1 us and the latch is released at 0.8 us."""
    time = zeroing_time(stop, HOLD_HALVES)
    columns = {"time": time, "v(osc)": np.zeros_like(time), "v(en)": high(time, [(0.1e-6, stop + 1)]),
               "v(supply)": np.full_like(time, VOLTS), "v(xcore.rst)": high(time, [(0, 0.8e-6 - 1e-9)])}
    columns.update(zeroing_columns(time, HOLD_HALVES, {"a": ZEROING_DELAY, "b": ZEROING_DELAY}, losses=losses))
    columns["v(observer_gate_b)"] = columns["v(observer_gate_b)"] + apart
    return columns


def write_hold(folder, losses, stop=5.2e-6, **options):
    write_record(folder, "hold.dat", hold_columns(losses, stop, **options))
    write_run(folder, [f"tran 1n {stop * 1e6:g}u", "wrdata hold.dat v(osc)"], [27])


# Earlier halves leak 0.9 mV, so a figure taken from the wrong half shows.
EARLY_LOSSES = {("a", 0.8e-6): 0.9e-3, ("b", 1.2e-6): 0.9e-3, ("a", 2.1e-6): 0.9e-3}


@pytest.mark.parametrize("loss_a, loss_b", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3), (0.3e-3, -0.4e-3)])
def test_hold_takes_the_last_whole_half_of_each_and_the_worse(run, loss_a, loss_b):
    write_hold(run, {**EARLY_LOSSES, ("a", 3.9e-6): loss_a, ("b", 3.0e-6): loss_b})
    found = post.figures("hold")
    assert found["loss_a_mv"] == pytest.approx(loss_a * 1e3, abs=1e-6)
    assert found["loss_b_mv"] == pytest.approx(loss_b * 1e3, abs=1e-6)
    assert found["loss_mv"] == pytest.approx(max(abs(loss_a), abs(loss_b)) * 1e3, abs=1e-6)
    assert found["half_a_us"] == pytest.approx(0.9 - 0.00045, abs=1e-6)
    assert found["half_b_us"] == pytest.approx(0.9 - 0.00045, abs=1e-6)


def test_hold_leaves_out_the_half_that_starts_with_the_release(run):
    write_hold(run, EARLY_LOSSES, stop=2.5e-6)
    with pytest.raises(measure.MeasureError, match="0 whole stacked halves of comparator A"):
        post.figures("hold")


def test_hold_takes_the_first_half_of_b(run):
    write_hold(run, {("a", 0.8e-6): 0.9e-3, ("b", 1.2e-6): 0.2e-3, ("a", 2.1e-6): 0.1e-3}, stop=3.5e-6)
    found = post.figures("hold")
    assert found["loss_a_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["loss_b_mv"] == pytest.approx(0.2, abs=1e-6)


def test_hold_fails_when_the_observer_does_not_zero_with_the_core(run):
    write_hold(run, EARLY_LOSSES, apart=0.2e-3)
    with pytest.raises(measure.MeasureError, match="observer B"):
        post.figures("hold")


@pytest.mark.parametrize("damage, message", [
    (lambda columns: columns.pop("v(observer_gate_a)"), "observer_gate_a"),
    (lambda columns: columns.update({"v(supply)": np.full_like(columns["time"], 1.98)}), "supply"),
    (lambda columns: columns.update({"v(xcore.rst)": np.full_like(columns["time"], VOLTS)}), "rst fell 0"),
])
def test_hold_fails_on_a_broken_record(run, damage, message):
    columns = hold_columns(EARLY_LOSSES)
    damage(columns)
    write_record(run, "hold.dat", columns)
    write_run(run, ["tran 1n 5.2u", "wrdata hold.dat v(osc)"], [27])
    with pytest.raises((measure.MeasureError, waveform.WaveformError), match=message):
        post.figures("hold")


def test_hold_fails_on_a_record_cut_short(run):
    write_hold(run, EARLY_LOSSES)
    write_run(run, ["tran 1n 6u", "wrdata hold.dat v(osc)"], [27])
    with pytest.raises(measure.MeasureError, match="before the deck's stop time"):
        post.figures("hold")


def test_hold_fails_at_another_temperature(run):
    write_hold(run, EARLY_LOSSES)
    write_run(run, ["tran 1n 5.2u", "wrdata hold.dat v(osc)"], [85])
    with pytest.raises(measure.MeasureError, match="85 C"):
        post.figures("hold")


# Halves after a release at 0.86 us at 100 kOhm
WAKE_HALVES = [("a", 0.86e-6, 1.23e-6), ("b", 1.23e-6, 1.74e-6), ("a", 1.74e-6, 2.25e-6), ("b", 2.25e-6, 2.76e-6),
               ("a", 2.76e-6, 3.27e-6), ("b", 3.27e-6, 3.78e-6), ("a", 3.78e-6, 4.29e-6), ("b", 4.29e-6, 4.80e-6)]
# The openings at wake carry another charge, so a step taken from the wrong opening shows.
WAKE_STEPS = {("a", 0.86e-6): -0.9e-3, ("b", 1.23e-6): -0.9e-3, ("a", 2.76e-6): -0.7e-3, ("b", 3.27e-6): -0.7e-3}


def autozero_columns(steps, delays, stop=4.5e-6):
    time = zeroing_time(stop, WAKE_HALVES)
    columns = {"time": time, "v(osc)": np.zeros_like(time), "v(en)": high(time, [(0.1e-6, stop + 1)]),
               "v(supply)": np.full_like(time, VOLTS), "v(xcore.rst)": high(time, [(0, 0.86e-6 - 1e-9)])}
    columns.update(zeroing_columns(time, WAKE_HALVES, delays, steps=steps))
    return columns


def write_autozero(folder, steps, delays, stop=4.5e-6):
    write_record(folder, "autozero.dat", autozero_columns(steps, delays, stop))
    write_run(folder, [f"tran 1n {stop * 1e6:g}u", "wrdata autozero.dat v(osc)"], [27])


def test_autozero_times_the_zeroing_at_wake(run):
    write_autozero(run, WAKE_STEPS, {"a": 0.1e-6, "b": 0.12e-6})
    found = post.figures("autozero")
    assert found["release_ns"] == pytest.approx(759, abs=0.01)
    assert found["zero_a_close_ns"] == pytest.approx(150, abs=0.01)
    assert found["zero_b_close_ns"] == pytest.approx(150, abs=0.01)
    assert found["zero_a_open_ns"] == pytest.approx(760, abs=0.01)
    assert found["zero_b_open_ns"] == pytest.approx(1130, abs=0.01)
    assert found["first_decision_a_ns"] == pytest.approx(1130, abs=0.01)
    assert found["first_decision_b_ns"] == pytest.approx(1640, abs=0.01)
    assert found["zeroed_a_ns"] == pytest.approx(610, abs=0.01)
    assert found["zeroed_b_ns"] == pytest.approx(980, abs=0.01)


@pytest.mark.parametrize("delay_a, delay_b", [(0.1e-6, 0.12e-6), (0.12e-6, 0.1e-6)])
def test_autozero_takes_the_shorter_steady_zeroing(run, delay_a, delay_b):
    write_autozero(run, WAKE_STEPS, {"a": delay_a, "b": delay_b})
    assert post.figures("autozero")["steady_zeroed_ns"] == pytest.approx(510 - 120, abs=0.01)


@pytest.mark.parametrize("step_a, step_b", [(-0.25e-3, -0.4e-3), (-0.4e-3, -0.25e-3), (0.1e-3, -0.2e-3)])
def test_autozero_switch_steps_and_their_difference(run, step_a, step_b):
    write_autozero(run, {**WAKE_STEPS, ("a", 1.74e-6): step_a, ("b", 2.25e-6): step_b}, {"a": 0.1e-6, "b": 0.1e-6})
    found = post.figures("autozero")
    assert found["switch_step_a_mv"] == pytest.approx(step_a * 1e3, abs=1e-6)
    assert found["switch_step_b_mv"] == pytest.approx(step_b * 1e3, abs=1e-6)
    assert found["switch_step_difference_mv"] == pytest.approx(abs(step_a - step_b) * 1e3, abs=1e-6)
    assert found["coupling_a"] == pytest.approx(0.98, rel=1e-6)
    assert found["coupling_b"] == pytest.approx(0.98, rel=1e-6)


def test_autozero_fails_when_a_comparator_is_never_zeroed_before_its_decision(run):
    columns = autozero_columns(WAKE_STEPS, {"a": 0.1e-6, "b": 0.1e-6})
    zero = columns["v(xcore.zero_b)"]
    zero[(columns["time"] > 0.2e-6) & (columns["time"] < 1.3e-6)] = 0
    write_record(run, "autozero.dat", columns)
    write_run(run, ["tran 1n 4.5u", "wrdata autozero.dat v(osc)"], [27])
    with pytest.raises(measure.MeasureError, match="never closed and opened"):
        post.figures("autozero")


def test_autozero_fails_without_a_steady_opening_of_each(run):
    write_autozero(run, WAKE_STEPS, {"a": 0.1e-6, "b": 0.1e-6}, stop=2.2e-6)
    with pytest.raises(measure.MeasureError, match="comparator B"):
        post.figures("autozero")


def test_autozero_fails_on_a_garbled_record(run):
    write_autozero(run, WAKE_STEPS, {"a": 0.1e-6, "b": 0.1e-6})
    text = (run / "autozero.dat").read_text().splitlines()
    text[900] = text[900].replace("e", "q", 1)
    (run / "autozero.dat").write_text("\n".join(text))
    with pytest.raises(waveform.WaveformError):
        post.figures("autozero")


def test_autozero_fails_without_a_gate_record(run):
    columns = autozero_columns(WAKE_STEPS, {"a": 0.1e-6, "b": 0.1e-6})
    columns.pop("v(xcore.xcomparator_b.gate)")
    write_record(run, "autozero.dat", columns)
    write_run(run, ["tran 1n 4.5u", "wrdata autozero.dat v(osc)"], [27])
    with pytest.raises(waveform.WaveformError, match="xcomparator_b.gate"):
        post.figures("autozero")
