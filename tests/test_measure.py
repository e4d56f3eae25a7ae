import numpy as np
import pytest

import make_cases
from ensora import measure, waveform

PERIOD = 1e-6


@pytest.fixture(scope="module")
def relaxation():
    make_cases.main()
    return waveform.read(make_cases.HERE / "relaxation.dat")


def test_period_of_square_wave(relaxation):
    found = measure.mean_period(relaxation["time"], relaxation["v(osc)"], 0.9, "rise", start=0.2e-6)
    assert found == pytest.approx(PERIOD, rel=1e-4)


def test_rise_and_fall_differ_by_half_a_period(relaxation):
    rise = measure.crossings(relaxation["time"], relaxation["v(osc)"], 0.9, "rise")
    fall = measure.crossings(relaxation["time"], relaxation["v(osc)"], 0.9, "fall")
    assert fall[0] == pytest.approx(PERIOD / 2, rel=1e-2)
    assert rise[0] == pytest.approx(PERIOD, rel=1e-2)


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


def test_hysteresis_ignores_chatter():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 0.0, 1.0) + 0.02 * np.sin(2 * np.pi * 200 * time) * (np.abs(time - 0.5) < 0.02)
    assert len(measure.crossings(time, value, 0.5, "rise", hysteresis=0.1)) == 1


def test_jitter_estimate():
    assert measure.period_jitter_pct(0.35e-3, 1.14e6, 0.98e-6) == pytest.approx(0.0443, rel=1e-2)
    assert measure.period_jitter_pct(0.35e-3, -1.14e6, 0.98e-6) == measure.period_jitter_pct(0.35e-3, 1.14e6, 0.98e-6)
    with pytest.raises(measure.MeasureError):
        measure.period_jitter_pct(0.35e-3, 0, 1e-6)


def test_mean_current_of_sine_over_whole_periods(relaxation):
    found = measure.mean_current(relaxation["time"], relaxation["i(vsupply)"], 1e-6, 5e-6)
    assert found == pytest.approx(20e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(relaxation["time"], relaxation["i(vsupply)"], 1e-6, 50e-6)


def test_nonlinearity_of_a_bent_line():
    resistance = np.array([50e3, 100e3, 200e3])
    assert measure.nonlinearity_pct(resistance, resistance * 1e-11) == pytest.approx(0, abs=1e-9)
    bent = resistance * 1e-11 * np.array([1.0, 1.03, 1.0])
    assert 2.3 < measure.nonlinearity_pct(resistance, bent) < 2.7
    assert measure.nonlinearity_pct(resistance[::-1], bent[::-1]) == pytest.approx(measure.nonlinearity_pct(resistance, bent))


def test_supply_and_temperature_slopes_in_both_orders():
    forward = measure.supply_sensitivity_pct_per_volt(1.62, 1.00e-6, 1.98, 1.01e-6)
    assert forward == pytest.approx(1 / 1.005 / 0.36, rel=1e-3)
    assert measure.supply_sensitivity_pct_per_volt(1.98, 1.01e-6, 1.62, 1.00e-6) == pytest.approx(forward)
    warm = measure.tempco_ppm_per_c(-20, 1.000e-6, 85, 1.0105e-6)
    assert warm == pytest.approx(0.0105 / 1.00525 / 105 * 1e6, rel=1e-3)
    assert measure.tempco_ppm_per_c(85, 1.0105e-6, -20, 1.000e-6) == pytest.approx(warm)


def test_third_period_error():
    edges = np.array([0.3, 0.9, 1.9, 2.9, 3.9, 4.9, 5.9, 6.9, 7.9, 8.9]) * 1e-6
    edges[3] += 20e-9
    time = np.linspace(0, 9.5e-6, 95001)
    osc = np.zeros_like(time)
    for edge in edges:
        osc[(time >= edge) & (time < edge + 0.5e-6)] = 1.8
    assert measure.third_period_error_pct(time, osc, 0.9, 0.0) == pytest.approx(2.0, abs=0.05)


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


def test_alternation_and_overlap():
    time = np.linspace(0, 4, 4001)
    a = ((time % 2) < 1).astype(float)
    b = 1 - a
    a[time < 0.01] = 0
    assert measure.alternation(time, a, b, 0.5) == "ABABA"
    assert measure.overlap_time(time, a, b, 0.5) == pytest.approx(0, abs=2e-3)
    assert measure.overlap_time(time, a, np.ones_like(a), 0.5) == pytest.approx(2, abs=0.02)


def test_excursion_picks_worst_side_in_any_order():
    high = {"v(a)": np.array([0.0, 2.0]), "v(b)": np.array([-0.1, 1.0]), "i(v1)": np.array([-5.0, 5.0])}
    low = {"v(b)": np.array([-0.3, 1.0]), "v(a)": np.array([0.0, 1.9])}
    assert measure.excursion(high, 1.8) == (pytest.approx(0.2), "v(a)")
    assert measure.excursion(low, 1.8) == (pytest.approx(0.3), "v(b)")
    assert measure.excursion(dict(reversed(list(low.items()))), 1.8) == (pytest.approx(0.3), "v(b)")


def test_worst_in_both_orders():
    assert measure.worst([0.2, -0.7, 0.5]) == -0.7
    assert measure.worst([0.5, -0.7, 0.2]) == -0.7
    assert measure.worst([0.3, -0.3]) == measure.worst([-0.3, 0.3])


def test_code_error():
    assert measure.code_error_counts(513, 1.0e-6, 16, 32e6) == pytest.approx(1)
    assert measure.code_error_counts(511, 1.0e-6, 16, 32e6) == pytest.approx(1)
