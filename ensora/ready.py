"""Ready time of a half: from its crossing until its settling and its zeroing are both complete."""

import numpy as np

from . import measure

# T may differ from C2's top plate, and the zeroed gate from its level, by this share of the supply. On the
# gate it moves the 50 kOhm period by about 0.1 %, a tenth of the linearity row, and between T and C2 less.
TOLERANCE = 5e-4
# The other comparator's decision moves the gate through the shared bias within about 15 ns of the next
# crossing, so the gate is judged against its level this long before that crossing.
GATE_LEAD = 20e-9
# A switch counts as on from this share of the supply of gate drive, as in the overlap rows.
SWITCH_ON = 0.1
# T is compared with C2's top plate this long before the first of the settling gate's two gates leaves
# this share of full drive, since the gates' edges couple onto both nodes as they move.
OPENING_DRIVE = 0.9
OPENING_LEAD = 1e-9


def _first_on(time, drive, level, after, what):
    """The first interval after a moment in which a drive is above level, as (start, stop)."""
    starts = measure.edges(time, drive, level, "rise")
    starts = starts[starts > after]
    if len(starts) == 0:
        raise measure.MeasureError(f"{what} never closed after {after * 1e9:.4g} ns")
    stops = measure.edges(time, drive, level, "fall")
    stops = stops[stops > starts[0]]
    if len(stops) == 0:
        raise measure.MeasureError(f"{what} closed at {starts[0] * 1e9:.4g} ns and never opened again")
    return float(starts[0]), float(stops[0])


def settling(time, settle, share, top, plate, volts, crossing):
    """The moment a half's settling is complete, and T's distance from C2's top plate as it began.

    settle and share are the NMOS and PMOS gate records of the settling gate and SHARE. Both switches must
    close after the crossing and open again, and T must be within TOLERANCE of the plate as the settling
    gate begins to open."""
    _, settle_open = _first_on(time, measure.switch_drive(volts, *settle), SWITCH_ON, crossing, "the settling gate")
    _, share_open = _first_on(time, measure.switch_drive(volts, *share), SWITCH_ON, crossing, "SHARE")
    full = np.minimum(np.asarray(settle[0], float) / volts, 1 - np.asarray(settle[1], float) / volts)
    _, opening = _first_on(time, full, OPENING_DRIVE, crossing, "the settling gate")
    (offset,) = measure.sample(time, np.asarray(top, float) - np.asarray(plate, float), [opening - OPENING_LEAD])
    if abs(offset) > TOLERANCE * volts:
        raise measure.MeasureError(f"T was {offset * 1e3:.3g} mV from C2's top plate as the settling gate began to open "
                                   f"at {opening * 1e9:.4g} ns, so the half's settling never completed")
    return max(settle_open, share_open), float(offset)


def zeroing(time, zero, gate, volts, crossing, following):
    """The moment a half's zeroing is complete: its zero switch has closed after the crossing, and from then
    on its comparator's gate stays within TOLERANCE of the level it holds GATE_LEAD before the following
    crossing."""
    time, gate = np.asarray(time, float), np.asarray(gate, float)
    closes = measure.edges(time, zero, volts / 2, "rise", 0.1 * volts)
    closes = closes[closes > crossing]
    reference = following - GATE_LEAD
    if len(closes) == 0 or closes[0] >= reference:
        raise measure.MeasureError(f"the zero switch did not close between the crossing at {crossing * 1e9:.4g} ns "
                                   f"and {GATE_LEAD * 1e9:g} ns before the next one")
    closed = float(closes[0])
    (level,) = measure.sample(time, gate, [reference])
    window = np.where((time > closed) & (time < reference))[0]
    grid = np.concatenate(([closed], time[window], [reference]))
    away = np.abs(np.interp(grid, time, gate) - level) - TOLERANCE * volts
    outside = np.where(away > 0)[0]
    if len(outside) == 0:
        return closed
    last = outside[-1]
    # Where the distance passes the tolerance between the last sample outside and the next one
    fraction = away[last] / (away[last] - away[last + 1])
    return float(grid[last] + fraction * (grid[last + 1] - grid[last]))


def ready_times(time, crossings, followers, half, volts):
    """For each crossing that ends the half, the ready time and its parts, in seconds and volts.

    half maps settle, share, top, plate, zero and gate to the half's records; followers are the crossings
    that end the other half."""
    found = []
    for crossing in crossings:
        later = followers[followers > crossing]
        if len(later) == 0:
            continue
        settled, offset = settling(time, half["settle"], half["share"], half["top"], half["plate"], volts, crossing)
        zeroed = zeroing(time, half["zero"], half["gate"], volts, crossing, later[0])
        found.append({"ready": max(settled, zeroed) - crossing, "settling": settled - crossing,
                      "zeroing": zeroed - crossing, "offset": offset})
    return found
