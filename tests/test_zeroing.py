import numpy as np
import pytest

from ensora import measure, zeroing

VOLTS = 1.8


def pwl(time, points):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def falling(time, moments, ramp=1e-9, volts=VOLTS):
    """High, falling through half supply at each moment over a linear ramp, and rising again 200 ns later."""
    points = [(time[0], volts)]
    for moment in moments:
        points += [(moment - ramp / 2, volts), (moment + ramp / 2, 0.0), (moment + 200e-9, 0.0), (moment + 200e-9 + ramp, volts)]
    return pwl(time, points + [(time[-1], volts)])


TIME = np.linspace(0, 2e-6, 200001)


def test_openings_are_the_half_supply_and_off_moments():
    zero = falling(TIME, [0.5e-6, 1.2e-6])
    found = zeroing.openings(TIME, zero, VOLTS, 0.2e-6)
    assert np.allclose(found, [(0.5e-6, 0.5e-6 + 0.45e-9), (1.2e-6, 1.2e-6 + 0.45e-9)], atol=1e-13)
    assert np.allclose(zeroing.openings(TIME, zero, VOLTS, 0.8e-6), [(1.2e-6, 1.2e-6 + 0.45e-9)], atol=1e-13)


def test_an_opening_that_stops_short_of_off_fails():
    zero = pwl(TIME, [(0, VOLTS), (0.5e-6, VOLTS), (0.501e-6, 0.3), (2e-6, 0.3)])
    with pytest.raises(measure.MeasureError, match="never reached"):
        zeroing.openings(TIME, zero, VOLTS, 0)


def test_holds_pair_each_opening_with_the_end_of_its_half():
    zero = falling(TIME, [0.3e-6, 1.0e-6, 1.8e-6])
    con = falling(TIME, [0.7e-6, 1.5e-6])
    found = zeroing.holds(TIME, zero, con, VOLTS, 0)
    assert [(round(opened * 1e9, 2), round(ended * 1e9, 2)) for _, opened, ended in found] == [(300.45, 700.0), (1000.45, 1500.0)]


def test_hold_loss_is_the_fall_against_the_observer():
    observer = 0.7 + 0.8 * np.sin(2 * np.pi * TIME / 1e-6) ** 2
    leak = 0.4e-3 * np.clip((TIME - 0.5e-6) / 1e-6, 0, 1)
    real = observer - leak
    assert zeroing.hold_loss(TIME, real, observer, 0.5e-6, 1.5e-6) == pytest.approx(0.4e-3, rel=1e-6)
    assert zeroing.hold_loss(TIME, real, observer, 0.5e-6, 1.0e-6) == pytest.approx(0.2e-3, rel=1e-6)
    assert zeroing.hold_loss(TIME, observer, real, 0.5e-6, 1.5e-6) == pytest.approx(-0.4e-3, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(1.5e-6, 0.5e-6), (0.5e-6, 2.5e-6)])
def test_hold_loss_fails_backwards_or_outside_the_record(start, stop):
    with pytest.raises(measure.MeasureError):
        zeroing.hold_loss(TIME, np.ones_like(TIME), np.ones_like(TIME), start, stop)


def step_record(step, coupling=0.98, early_swing=0.2e-3):
    """T moves a little while the switch opens at 1 us and restacks 0.8 V higher 2 ns later."""
    node = pwl(TIME, [(0, 0.974), (0.9995e-6, 0.974), (1.0005e-6, 0.974 + early_swing), (1.002e-6, 0.974 + early_swing),
                      (1.003e-6, 1.774 + early_swing), (2e-6, 1.774 + early_swing)])
    opening = pwl(TIME, [(0, 0.0), (0.9995e-6, 0.0), (1.0005e-6, 1.0), (2e-6, 1.0)])
    return 0.739 + coupling * (node - 0.974) + step * opening, node


@pytest.mark.parametrize("step", [-0.25e-3, 0.4e-3])
def test_switch_step_removes_what_the_input_coupled(step):
    gate, node = step_record(step)
    found, coupling = zeroing.switch_step(TIME, gate, node, 0.999e-6, 1.001e-6, 1.01e-6)
    assert found == pytest.approx(step, abs=1e-9)
    assert coupling == pytest.approx(0.98, rel=1e-9)


def test_switch_step_fails_when_the_input_does_not_move():
    gate, node = step_record(-0.25e-3)
    with pytest.raises(measure.MeasureError, match="too little"):
        zeroing.switch_step(TIME, gate, node, 0.999e-6, 1.001e-6, 1.0015e-6)


def test_switch_step_fails_on_a_gate_that_moves_against_its_input():
    gate, node = step_record(-0.25e-3, coupling=-0.5)
    with pytest.raises(measure.MeasureError, match="between 0 and 1"):
        zeroing.switch_step(TIME, gate, node, 0.999e-6, 1.001e-6, 1.01e-6)


def test_switch_step_fails_on_moments_out_of_order():
    gate, node = step_record(-0.25e-3)
    with pytest.raises(measure.MeasureError, match="out of order"):
        zeroing.switch_step(TIME, gate, node, 1.001e-6, 0.999e-6, 1.01e-6)


def wake_zero(time):
    """High in power-down, opened as EN rises at 0.1 us, closed at 0.25 us, opened at 0.86 us, closed again at 1.33 us."""
    return pwl(time, [(0, VOLTS), (0.1015e-6, VOLTS), (0.1025e-6, 0.0), (0.2495e-6, 0.0), (0.2505e-6, VOLTS),
                      (0.8595e-6, VOLTS), (0.8605e-6, 0.0), (1.3295e-6, 0.0), (1.3305e-6, VOLTS), (2e-6, VOLTS)])


def test_zeroing_before_the_first_decision():
    zero = wake_zero(TIME)
    assert zeroing.zeroing_before(TIME, zero, VOLTS, 0.1e-6, 1.23e-6) == pytest.approx((0.25e-6, 0.86e-6), abs=1e-13)
    # The switch closed in power-down and closing again at 1.33 us with no opening are not intervals
    assert np.allclose(zeroing.closed_intervals(TIME, zero, VOLTS, 0), [(0.25e-6, 0.86e-6)], atol=1e-13)


def test_zeroing_before_fails_when_the_switch_never_opened_in_time():
    with pytest.raises(measure.MeasureError, match="never closed and opened"):
        zeroing.zeroing_before(TIME, wake_zero(TIME), VOLTS, 0.1e-6, 0.5e-6)
