import numpy as np
import pytest

import make_cases
from ensora import measure, waveform

PERIOD = 1e-6
VOLTS = 1.8


@pytest.fixture(scope="module")
def relaxation():
    make_cases.main()
    return waveform.read(make_cases.HERE / "relaxation.dat")


def square(time, rises, width, volts=VOLTS):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = volts
    return value


def test_edges_of_square_wave(relaxation):
    rises = measure.edges(relaxation["time"], relaxation["v(osc)"], 0.9, "rise", 0.18)
    falls = measure.edges(relaxation["time"], relaxation["v(osc)"], 0.9, "fall", 0.18)
    assert np.allclose(np.diff(rises), PERIOD, rtol=1e-4)
    assert rises[0] == pytest.approx(PERIOD, rel=1e-2)
    assert falls[0] == pytest.approx(PERIOD / 2, rel=1e-2)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.edges(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert len(measure.edges(time, value, 0.25, "fall")) == 0


def test_hysteresis_gives_one_edge_for_chatter():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 0.0, 1.0) + 0.02 * np.sin(2 * np.pi * 200 * time) * (np.abs(time - 0.5) < 0.02)
    assert len(measure.edges(time, value, 0.5, "rise", hysteresis=0.1)) == 1
    assert len(measure.edges(time, value, 0.5, "fall", hysteresis=0.1)) == 0


def test_signal_that_stays_in_the_band_has_no_edges():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.9 + 0.05 * np.sin(2 * np.pi * time / 1e-6)
    assert len(measure.edges(time, value, 0.9, "rise", 0.18)) == 0
    with pytest.raises(measure.MeasureError, match="0 rising edges, 3 needed"):
        measure.require(measure.edges(time, value, 0.9, "rise", 0.18), 3, "rising edges")


def test_narrow_pulses_are_not_edges():
    time = np.linspace(0, 5e-6, 50001)
    osc = square(time, [0.2e-6, 1.0e-6, 2.0e-6, 3.0e-6, 4.0e-6], 0.5e-6)
    low_glitch = osc.copy()
    low_glitch[(time > 0.3e-6) & (time < 0.33e-6)] = 0
    high_glitch = osc + square(time, [1.7e-6], 30e-9)
    for value in (low_glitch, high_glitch):
        assert len(measure.edges(time, value, 0.9, "rise", 0.18)) == 6
        kept = measure.edges(time, value, 0.9, "rise", 0.18, min_width=50e-9)
        assert kept == pytest.approx([0.2e-6, 1.0e-6, 2.0e-6, 3.0e-6, 4.0e-6], abs=2e-10)


def test_edges_reject_bad_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, time[:-1], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.edges(time, time, 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.edges(time, np.where(time > 0.5, np.nan, 0.0), 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.edges(time[::-1], time, 0.5, "rise")


def test_mean_and_settled_period():
    rises = np.cumsum([0.3e-6, 1.2e-6, 1.1e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6])
    assert measure.mean_period(rises, 0, 2) == pytest.approx(1.15e-6)
    assert measure.mean_period(rises, 2, 4) == pytest.approx(1.0e-6)
    assert measure.settled_period(rises, 2, 4, 1e-4) == pytest.approx(1.0e-6)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.settled_period(rises, 0, 4, 1e-4)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        measure.mean_period(rises, 3, 5)


def test_third_period_error_takes_the_third_period():
    spans = np.array([1.3, 1.05, 1.02, 1.04, 1.0, 1.0, 1.0]) * 1e-6
    rises = np.concatenate([[0.5e-6], 0.5e-6 + np.cumsum(spans)])
    assert measure.third_period_error_pct(rises, steady_from=5, steady_count=3) == pytest.approx(2.0)
    swapped = spans.copy()
    swapped[[2, 3]] = swapped[[3, 2]]
    rises = np.concatenate([[0.5e-6], 0.5e-6 + np.cumsum(swapped)])
    assert measure.third_period_error_pct(rises, steady_from=5, steady_count=3) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.third_period_error_pct(rises[:-1], steady_from=5, steady_count=3)


def test_slope_of_exponential_at_threshold(relaxation):
    tau = make_cases.TAU
    found = measure.slopes(relaxation["time"], relaxation["v(node)"], 0.5, "fall", window=20e-9)
    assert len(found) == 16
    assert np.allclose(found, -0.5 / tau, rtol=0.01)
    ahead = measure.slopes(relaxation["time"], relaxation["v(node)"], 0.5, "fall", window=20e-9, before=True)
    assert np.allclose(ahead, -0.5 / tau, rtol=0.02)


def test_slope_before_a_step_ignores_the_step():
    time = np.linspace(0, 100e-9, 1001)
    value = 1.0 - 1e7 * time
    value[time > 52e-9] += 0.5
    both = measure.slopes(time, value, 0.5, "fall", window=20e-9)
    ahead = measure.slopes(time, value, 0.5, "fall", window=20e-9, before=True)
    assert ahead[0] == pytest.approx(-1e7, rel=1e-3)
    assert abs(both[0] + 1e7) > 1e6


def test_shallowest_in_both_orders():
    assert measure.shallowest([-1.2e6, -0.9e6, -1.1e6]) == -0.9e6
    assert measure.shallowest([-1.1e6, -1.2e6, -0.9e6]) == -0.9e6
    assert measure.shallowest([0.8e6, -1.0e6]) == 0.8e6
    with pytest.raises(measure.MeasureError):
        measure.shallowest([])


def test_jitter_estimate():
    assert measure.period_jitter_pct(0.35e-3, 1.14e6, 0.98e-6) == pytest.approx(0.0443, rel=1e-2)
    assert measure.period_jitter_pct(0.35e-3, -1.14e6, 0.98e-6) == measure.period_jitter_pct(0.35e-3, 1.14e6, 0.98e-6)
    assert measure.period_jitter_pct(0.35e-3, 1.14e6, 0.98e-6, crossings_per_period=1) == pytest.approx(0.0443 / np.sqrt(2), rel=1e-2)


@pytest.mark.parametrize("noise, slope, period", [
    (np.nan, 1e6, 1e-6), (np.inf, 1e6, 1e-6), (-0.296e-3, 1e6, 1e-6), (0.3e-3, 0, 1e-6),
    (0.3e-3, np.nan, 1e-6), (0.3e-3, 1e6, 0), (0.3e-3, 1e6, np.nan), (None, 1e6, 1e-6),
])
def test_jitter_rejects_broken_inputs(noise, slope, period):
    with pytest.raises(measure.MeasureError):
        measure.period_jitter_pct(noise, slope, period)


def test_mean_current_of_sine_over_whole_periods(relaxation):
    found = measure.mean_current(relaxation["time"], relaxation["i(vsupply)"], 1e-6, 5e-6)
    assert found == pytest.approx(20e-6, rel=1e-3)
    assert measure.mean_current(relaxation["time"], -relaxation["i(vsupply)"], 1e-6, 5e-6) == pytest.approx(-20e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(relaxation["time"], relaxation["i(vsupply)"], 1e-6, 50e-6)


def test_energy_per_cycle():
    assert measure.energy_per_cycle(1.8, 58e-6, 1.02e-6) == pytest.approx(106.5e-12, rel=1e-3)


def test_nonlinearity_of_a_bent_line():
    resistance = np.array([50e3, 100e3, 200e3])
    assert measure.nonlinearity_pct(resistance, resistance * 1e-11) == pytest.approx(0, abs=1e-9)
    bent = resistance * 1e-11 * np.array([1.0, 1.03, 1.0])
    assert 2.3 < measure.nonlinearity_pct(resistance, bent) < 2.7
    assert measure.nonlinearity_pct(resistance[::-1], bent[::-1]) == pytest.approx(measure.nonlinearity_pct(resistance, bent))
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct(resistance[:2], bent[:2])


def test_supply_and_temperature_slopes_in_both_orders():
    forward = measure.supply_sensitivity_pct_per_volt(1.62, 1.00e-6, 1.98, 1.01e-6)
    assert forward == pytest.approx(1 / 1.005 / 0.36, rel=1e-3)
    assert measure.supply_sensitivity_pct_per_volt(1.98, 1.01e-6, 1.62, 1.00e-6) == pytest.approx(forward)
    warm = measure.tempco_ppm_per_c(-20, 1.000e-6, 85, 1.0105e-6)
    assert warm == pytest.approx(0.0105 / 1.00525 / 105 * 1e6, rel=1e-3)
    assert measure.tempco_ppm_per_c(85, 1.0105e-6, -20, 1.000e-6) == pytest.approx(warm)


@pytest.mark.parametrize("arguments", [
    (1.62, 1e-6, 1.62, 1.01e-6), (1.62, np.nan, 1.98, 1e-6), (1.62, 1e-6, np.inf, 1e-6), (1.62, -1e-6, 1.98, 1e-6),
])
def test_supply_slope_rejects_broken_inputs(arguments):
    with pytest.raises(measure.MeasureError):
        measure.supply_sensitivity_pct_per_volt(*arguments)
    with pytest.raises(measure.MeasureError):
        measure.tempco_ppm_per_c(*arguments)


def test_settle_time_of_first_order_step():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.9 * (1 - np.exp(-(time - 1e-6).clip(0) / 1e-6))
    assert measure.settle_time(time, value, 1e-6) == pytest.approx(np.log(100) * 1e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.9 * np.sin(time * 1e6), 0)


def test_phase_margin_of_two_pole_loop():
    make_cases.main()
    data = waveform.read(make_cases.HERE / "loop.dat")
    margin, unity = measure.phase_margin_deg(data["frequency"], data["loop"])
    expected_unity = 0.786e6
    assert unity == pytest.approx(expected_unity, rel=0.03)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected_unity / 1e6)), abs=1.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(data["frequency"], data["loop"] / 1e6)


def test_integrated_white_noise():
    frequency = np.linspace(0, 1e6, 1001)
    assert measure.integrated_noise(frequency, np.full_like(frequency, 1e-7), 0, 1e6) == pytest.approx(1e-4)


def test_half_order_and_alternation():
    assert measure.half_order([1.0, 3.0, 5.0], [2.0, 4.0]) == "ABABA"
    assert measure.half_order([2.0, 4.0], [1.0, 3.0, 5.0]) == "BABAB"
    assert measure.alternates("ABABA") == 1
    assert measure.alternates("BABAB") == 0
    assert measure.alternates("ABABBA") == 0
    assert measure.alternates("ABA") == 0


def test_last_time_both_low():
    time = np.linspace(0, 10, 11)
    a = np.array([0, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0], float)
    b = np.array([0, 1, 0, 0, 1, 0, 0, 0, 0, 1, 0], float)
    assert measure.last_time_both_low(time, a, b, 0.5, before=6.5) == 5.0
    assert measure.last_time_both_low(time, b, a, 0.5, before=5.0) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.last_time_both_low(time, np.ones(11), b, 0.5, before=10)


def test_overlap_time():
    time = np.linspace(0, 4, 4001)
    a = ((time % 2) < 1).astype(float)
    b = 1 - a
    assert measure.overlap_time(time, a, b, 0.5) == pytest.approx(0, abs=2e-3)
    late = square(time, [0.9, 2.9], 1.0, 1.0)
    assert measure.overlap_time(time, a, late, 0.5) == pytest.approx(0.2, abs=3e-3)
    assert measure.overlap_time(time, late, a, 0.5) == pytest.approx(0.2, abs=3e-3)
    assert measure.overlap_time(time, a, np.ones_like(a), 0.5) == pytest.approx(2, abs=3e-3)


def test_excursion_picks_worst_side_in_any_order():
    high = {"v(a)": np.array([0.0, 2.0]), "v(b)": np.array([-0.1, 1.0]), "i(v1)": np.array([-5.0, 5.0])}
    low = {"v(b)": np.array([-0.3, 1.0]), "v(a)": np.array([0.0, 1.9])}
    assert measure.excursion(high, 1.8) == (pytest.approx(0.2), "v(a)")
    assert measure.excursion(low, 1.8) == (pytest.approx(0.3), "v(b)")
    assert measure.excursion(dict(reversed(list(low.items()))), 1.8) == (pytest.approx(0.3), "v(b)")
    with pytest.raises(measure.MeasureError):
        measure.excursion({"i(v1)": np.array([0.0])}, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.excursion({"v(a)": np.array([0.0, np.nan])}, 1.8)


def test_code_error():
    assert measure.code_error_counts(513, 1.0e-6, 16, 32e6) == pytest.approx(1)
    assert measure.code_error_counts(511, 1.0e-6, 16, 32e6) == pytest.approx(1)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, "nan-ish", None])
def test_finite_rejects(value):
    with pytest.raises(measure.MeasureError):
        measure.finite("figure", value)


def test_slopes_before_fits_the_window_that_ends_at_each_moment():
    time = np.linspace(0, 1e-6, 2001)
    # Falling at 1 V/us before 0.5 us and at 3 V/us after, so a window on the wrong side gives 3
    value = np.where(time < 0.5e-6, 1.0 - 1e6 * time, 0.5 - 3e6 * (time - 0.5e-6))
    found = measure.slopes_before(time, value, [0.3e-6, 0.45e-6], 20e-9)
    assert found == pytest.approx([-1e6, -1e6], rel=1e-6)


def test_slopes_before_fails_with_too_few_points():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="fewer than 3 points"):
        measure.slopes_before(time, time, [0.5e-6], 20e-9)


def test_switch_drive_takes_the_stronger_gate():
    nmos, pmos = np.array([0.0, 0.9, 0.0, 1.8]), np.array([1.8, 1.8, 0.36, 0.0])
    assert measure.switch_drive(1.8, nmos, pmos) == pytest.approx([0.0, 0.5, 0.8, 1.0])
    assert measure.switch_drive(1.8, nmos=nmos) == pytest.approx([0.0, 0.5, 0.0, 1.0])
    assert measure.switch_drive(1.8, pmos=pmos) == pytest.approx([0.0, 0.0, 0.8, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.switch_drive(1.8)


def test_separation_is_the_smallest_gap_or_the_deepest_overlap():
    time = np.linspace(0, 10, 10001)
    first = square(time, [1.0, 6.0], 2.0, 1.0)
    gaps = square(time, [3.5, 8.2], 1.0, 1.0)
    assert measure.separation(time, first, gaps, 0.5) == pytest.approx(0.2, abs=2e-3)
    assert measure.separation(time, gaps, first, 0.5) == pytest.approx(0.2, abs=2e-3)
    overlaps = square(time, [2.7, 7.6], 1.0, 1.0)
    assert measure.separation(time, first, overlaps, 0.5) == pytest.approx(-0.4, abs=2e-3)
    assert measure.separation(time, overlaps, first, 0.5) == pytest.approx(-0.4, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.separation(time, first, np.zeros_like(time), 0.5)

def test_sample_interpolates_inside_the_record():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 0.0])
    assert measure.sample(time, value, [0.25, 1.5]) == pytest.approx([0.5, 1.0])


@pytest.mark.parametrize("moments", [[2.5], [-0.1], [], [np.nan]])
def test_sample_fails_outside_the_record_or_without_moments(moments):
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0, 2.0]), np.array([0.0, 2.0, 0.0]), moments)


# A conversion released at 1 us whose EN falls at 2 us, with the record running to 3 us
FLAG_TIME = np.arange(0, 3e-6 + 0.5e-9, 1e-9)


def flag_case(flag_rise=1.5e-6, fault_rise=2e-6, valid_rise=None):
    flag = square(FLAG_TIME, [flag_rise], 10) if flag_rise is not None else np.zeros_like(FLAG_TIME)
    fault = square(FLAG_TIME, [fault_rise], 10) if fault_rise is not None else np.zeros_like(FLAG_TIME)
    valid = square(FLAG_TIME, [valid_rise], 10) if valid_rise is not None else np.zeros_like(FLAG_TIME)
    return measure.ended_on_flag(FLAG_TIME, flag, fault, valid, 1e-6, 2e-6, 3e-6, VOLTS / 2, 0.1 * VOLTS)


def test_ended_on_flag_needs_the_flag_after_the_release_and_fault_without_valid():
    assert flag_case() == 1
    assert flag_case(flag_rise=None) == 0
    assert flag_case(flag_rise=0.5e-6) == 0
    assert flag_case(flag_rise=2.5e-6) == 0
    assert flag_case(fault_rise=None) == 0
    assert flag_case(fault_rise=2.5e-6) == 0
    assert flag_case(valid_rise=2e-6) == 0


@pytest.mark.parametrize("moments", [(2e-6, 1e-6, 3e-6), (1e-6, 2e-6, 3.5e-6), (1e-6, 2e-6, 2e-6)])
def test_ended_on_flag_fails_on_moments_out_of_order_or_outside(moments):
    flag = square(FLAG_TIME, [1.5e-6], 10)
    with pytest.raises(measure.MeasureError):
        measure.ended_on_flag(FLAG_TIME, flag, flag, flag, *moments, VOLTS / 2)


def test_ended_with_fault_needs_fault_high_and_valid_low_after_the_fall():
    time = np.linspace(0, 4e-6, 4001)
    fault = np.where(time > 2e-6, VOLTS, 0.0)
    low = np.zeros_like(time)
    assert measure.ended_with_fault(time, fault, low, 2e-6, 3e-6, VOLTS / 2) == 1
    assert measure.ended_with_fault(time, low, low, 2e-6, 3e-6, VOLTS / 2) == 0
    assert measure.ended_with_fault(time, fault, fault, 2e-6, 3e-6, VOLTS / 2) == 0
    with pytest.raises(measure.MeasureError):
        measure.ended_with_fault(time, fault, low, 3e-6, 2e-6, VOLTS / 2)
