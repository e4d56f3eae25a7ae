"""Auto-zero figures of the comparators: hold of the stored offset, switch charge and zeroing at wake."""

import numpy as np

from . import measure

# A zero switch counts as open once its gate has fallen through this share of the supply.
OPEN_SHARE = 0.05
# The threshold-step phase counts as started once it has risen through this share of the supply.
STARTED_SHARE = 0.1
# T must move at least this far for the gate's coupling to be measured.
LEAST_COUPLING_SWING = 0.1


def openings(time, zero, volts, after):
    """Moments after a given one at which a zero switch has opened: its gate has passed half supply and OPEN_SHARE."""
    halfway = measure.edges(time, zero, volts / 2, "fall", 0.1 * volts)
    off = measure.edges(time, zero, OPEN_SHARE * volts, "fall", 0.02 * volts)
    halfway = halfway[halfway > after]
    found = []
    for moment in halfway:
        later = off[off >= moment]
        if len(later) == 0:
            raise measure.MeasureError(f"the zero switch's gate fell through half supply at {moment:g} s and never reached {OPEN_SHARE:g} of it")
        found.append((moment, later[0]))
    return found


def holds(time, zero, con, volts, after):
    """Each stacked half after a given moment, from its zero switch's opening to the fall of its T-to-SNS phase.

    A half whose end is not in the record is left out."""
    ends = measure.edges(time, con, volts / 2, "fall", 0.1 * volts)
    found = []
    for halfway, opened in openings(time, zero, volts, after):
        later = ends[ends > opened]
        if len(later):
            found.append((halfway, opened, later[0]))
    return found


def hold_loss(time, real, observer, start, stop):
    """How far the real gate fell against the observer's between two moments, positive for a loss of charge.

    The observer sees the same input and threshold step through the same capacitors and its switch cannot
    leak, so what the difference does over the hold is the real gate's leakage alone."""
    if not start < stop:
        raise measure.MeasureError(f"a hold runs forward in time, not from {start:g} to {stop:g} s")
    difference = np.asarray(real, float) - np.asarray(observer, float)
    begin, end = measure.sample(time, difference, [start, stop])
    return float(begin - end)


def switch_step(time, gate, node, before, after, coupled):
    """The step on a zeroed gate as its switch opens, less what the input node coupled onto it meanwhile.

    The gate's coupling to the node is measured from after to coupled, once the gate floats and the node
    has moved. Returns the step and the coupling."""
    if not before < after < coupled:
        raise measure.MeasureError(f"the moments {before:g}, {after:g} and {coupled:g} s are out of order")
    gates = measure.sample(time, gate, [before, after, coupled])
    nodes = measure.sample(time, node, [before, after, coupled])
    swing = nodes[2] - nodes[1]
    if abs(swing) < LEAST_COUPLING_SWING:
        raise measure.MeasureError(f"the input moved {swing * 1e3:.3g} mV after the opening, too little to measure its coupling")
    coupling = (gates[2] - gates[1]) / swing
    if not 0 < coupling <= 1:
        raise measure.MeasureError(f"the gate follows its input by {coupling:.4g}, and a capacitive divider gives between 0 and 1")
    step = (gates[1] - gates[0]) - coupling * (nodes[1] - nodes[0])
    return float(step), float(coupling)


def closed_intervals(time, zero, volts, after):
    """Intervals after a given moment during which a zero switch's gate is high, each closed and then opened."""
    closes = measure.edges(time, zero, volts / 2, "rise", 0.1 * volts)
    opens = measure.edges(time, zero, volts / 2, "fall", 0.1 * volts)
    found = []
    for close in closes[closes > after]:
        later = opens[opens > close]
        if len(later):
            found.append((float(close), float(later[0])))
    return found


def zeroing_before(time, zero, volts, after, decision):
    """The last zeroing that closed after a given moment and opened before a decision: its close and open."""
    found = [(close, open_) for close, open_ in closed_intervals(time, zero, volts, after) if open_ <= decision]
    if not found:
        raise measure.MeasureError(f"the zero switch never closed and opened between {after:g} and {decision:g} s")
    return found[-1]
