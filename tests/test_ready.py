import numpy as np
import pytest

from ensora import measure, ready

VOLTS = 1.8
TIME = np.arange(0, 1.2e-6, 0.1e-9)
CROSSING = 0.1e-6
FOLLOWING = 0.7e-6
# The zero switch closes 60 ns after the crossing, and the gate then settles with a 30 ns time constant.
ZERO_CLOSE = CROSSING + 60e-9
GATE_TAU = 30e-9
TOLERANCE_VOLTS = ready.TOLERANCE * VOLTS


def pwl(points):
    moments, levels = zip(*points)
    return np.interp(TIME, moments, levels)


def pulse(start, stop, ramp=1e-9, volts=VOLTS):
    """High from start to stop, each edge a linear ramp centred on its moment."""
    return pwl([(0, 0), (start - ramp / 2, 0), (start + ramp / 2, volts), (stop - ramp / 2, volts), (stop + ramp / 2, 0), (TIME[-1], 0)])


def gates(start, stop):
    """NMOS and PMOS gate records of a switch that is on from start to stop."""
    nmos = pulse(start, stop)
    return nmos, VOLTS - nmos


def gate_record(error, tau=GATE_TAU, level=0.75):
    """The comparator's gate: at level plus error when the zero switch closes, settling exponentially."""
    after = np.clip(TIME - ZERO_CLOSE, 0, None)
    return level + np.where(TIME < ZERO_CLOSE, error, error * np.exp(-after / tau))


def settle_half(offset=0.0):
    """SHARE from 30 to 90 ns after the crossing, the settling gate from 40 to 92 ns, and T offset from C2's
    top plate by offset while they are on."""
    plate = np.full_like(TIME, 0.98)
    top = plate + offset
    return gates(CROSSING + 40e-9, CROSSING + 92e-9), gates(CROSSING + 30e-9, CROSSING + 90e-9), top, plate


def test_settling_ends_as_the_later_switch_opens():
    settle, share, top, plate = settle_half(0.2e-3)
    settled, offset = ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)
    # A 1 ns ramp passes a tenth of the supply 0.4 ns after its centre
    assert settled - CROSSING == pytest.approx(92.4e-9, abs=0.01e-9)
    assert offset == pytest.approx(0.2e-3, abs=1e-9)


def test_settling_takes_share_when_it_opens_last():
    settle, _, top, plate = settle_half()
    share = gates(CROSSING + 30e-9, CROSSING + 97e-9)
    settled, _ = ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)
    assert settled - CROSSING == pytest.approx(97.4e-9, abs=0.01e-9)


def test_settling_reads_t_before_the_gates_move():
    settle, share, top, plate = settle_half()
    # The opening kicks T by 5 mV from the moment the gates start to move; T had reached C2's plate before.
    top = top + np.where(TIME > CROSSING + 91.4e-9, 5e-3, 0)
    _, offset = ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)
    assert offset == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset", [-1.5e-3, 1.5e-3])
def test_settling_fails_when_t_is_off_vc(offset):
    settle, share, top, plate = settle_half(offset)
    with pytest.raises(measure.MeasureError, match="never completed"):
        ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)


def test_settling_fails_when_the_settling_gate_never_closes():
    _, share, top, plate = settle_half()
    settle = (np.zeros_like(TIME), np.full_like(TIME, VOLTS))
    with pytest.raises(measure.MeasureError, match="settling gate never closed"):
        ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)


def test_settling_fails_when_share_never_opens():
    settle, _, top, plate = settle_half()
    share = gates(CROSSING + 30e-9, TIME[-1] + 1e-6)
    with pytest.raises(measure.MeasureError, match="SHARE closed .* never opened"):
        ready.settling(TIME, settle, share, top, plate, VOLTS, CROSSING)


@pytest.mark.parametrize("error", [-10e-3, 10e-3])
def test_zeroing_ends_once_the_gate_stays_within_tolerance(error):
    zero = pulse(ZERO_CLOSE, FOLLOWING + 2e-9)
    zeroed = ready.zeroing(TIME, zero, gate_record(error), VOLTS, CROSSING, FOLLOWING)
    expected = ZERO_CLOSE + GATE_TAU * np.log(abs(error) / TOLERANCE_VOLTS)
    assert zeroed == pytest.approx(expected, abs=0.05e-9)


def test_zeroing_judges_the_gate_against_its_level_before_the_next_crossing():
    zero = pulse(ZERO_CLOSE, FOLLOWING + 2e-9)
    # The other comparator's decision moves the gate by 3 mV in the last 10 ns before the crossing.
    gate = gate_record(10e-3) + np.where(TIME > FOLLOWING - 10e-9, 3e-3, 0)
    zeroed = ready.zeroing(TIME, zero, gate, VOLTS, CROSSING, FOLLOWING)
    assert zeroed == pytest.approx(ZERO_CLOSE + GATE_TAU * np.log(10e-3 / TOLERANCE_VOLTS), abs=0.05e-9)


def test_zeroing_of_a_settled_gate_ends_as_the_switch_closes():
    zero = pulse(ZERO_CLOSE, FOLLOWING + 2e-9)
    zeroed = ready.zeroing(TIME, zero, gate_record(0.5 * TOLERANCE_VOLTS), VOLTS, CROSSING, FOLLOWING)
    assert zeroed == pytest.approx(ZERO_CLOSE, abs=0.01e-9)


def test_zeroing_of_a_slow_gate_ends_late():
    zero = pulse(ZERO_CLOSE, FOLLOWING + 2e-9)
    tau, reference = 400e-9, FOLLOWING - ready.GATE_LEAD
    zeroed = ready.zeroing(TIME, zero, gate_record(10e-3, tau=tau), VOLTS, CROSSING, FOLLOWING)
    # Where the gate is the tolerance away from its level at the reference, which it has not reached yet
    expected = ZERO_CLOSE - tau * np.log(TOLERANCE_VOLTS / 10e-3 + np.exp(-(reference - ZERO_CLOSE) / tau))
    assert zeroed == pytest.approx(expected, abs=0.05e-9)
    assert reference - zeroed < 150e-9


@pytest.mark.parametrize("close", [FOLLOWING - 10e-9, None])
def test_zeroing_fails_when_the_zero_switch_closes_too_late_or_never(close):
    zero = pulse(close, FOLLOWING + 2e-9) if close else np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError, match="zero switch did not close"):
        ready.zeroing(TIME, zero, gate_record(10e-3), VOLTS, CROSSING, FOLLOWING)


def test_zeroing_fails_on_a_gate_record_that_is_not_finite():
    zero = pulse(ZERO_CLOSE, FOLLOWING + 2e-9)
    gate = gate_record(10e-3)
    gate[3000] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        ready.zeroing(TIME, zero, gate, VOLTS, CROSSING, FOLLOWING)


def test_ready_time_is_the_later_part_and_skips_a_crossing_with_no_follower():
    settle, share, top, plate = settle_half()
    half = {"settle": settle, "share": share, "top": top, "plate": plate,
            "zero": pulse(ZERO_CLOSE, FOLLOWING + 2e-9), "gate": gate_record(10e-3)}
    found = ready.ready_times(TIME, np.array([CROSSING, 1.0e-6]), np.array([FOLLOWING]), half, VOLTS)
    assert len(found) == 1
    zeroing = 60e-9 + GATE_TAU * np.log(10e-3 / TOLERANCE_VOLTS)
    assert found[0]["zeroing"] == pytest.approx(zeroing, abs=0.05e-9)
    assert found[0]["settling"] == pytest.approx(92.4e-9, abs=0.01e-9)
    assert found[0]["ready"] == pytest.approx(zeroing, abs=0.05e-9)
