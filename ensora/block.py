"""Headroom of a drawn block in the core, and the comparators' loop delay, from the runs of its bench in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post, waveform

# Each run's sensor and the time that the deck simulates
RUNS = {"50k": 3.2e-6, "100k": 4.5e-6, "200k": 7.5e-6}
# Each block: the core's nets on its ports, its instances, and the inner nodes that must be in the record
BLOCKS = {
    "boost": {
        "ports": ("sns vdda ta tb chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b chg_b_b clr_b gnd_b "
                  "shr_b shr_b_b stk_b stk_b_b con_b con_b_b settle_a settle_a_b settle_b settle_b_b").split(),
        "instances": ("xboost",),
        "inside": ("xboost.ba", "xboost.bb", "xboost.ma", "xboost.mb"),
    },
    "comparator": {
        "ports": "vdda ta tb ca cb vbp run zero_a zero_b con_a con_b pre".split(),
        "instances": ("xcomparator_a", "xcomparator_b"),
        "inside": ("xcomparator_a.gate", "xcomparator_b.gate", "xcomparator_a.first", "xcomparator_b.first"),
    },
}
# A half has cycled once its STACK phase has risen this many times after EN
STACKS = 3
# The comparator bench's runs at both ends of the supply range, 100 kOhm: supply and the time simulated
DELAY_RUNS = {"1v62": (1.62, 4e-6), "1v98": (1.98, 4e-6)}
DELAY_NODES = ("ta", "tb", "con_a", "con_b", "zero_a", "zero_b", "ca", "cb", "xcomparator_a.gate",
               "xcomparator_b.gate", "xcomparator_a.second", "xcomparator_b.second")
# T and the gate kick back above the threshold for about 0.2 ns as the switches end the half, after the
# decision, and so a crossing pair narrower than this is dropped.
KICK_SECONDS = 1e-9


def supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD is not set, so the corner's supply is unknown")
    return float(os.environ["SIGNOFF_VDD"])


def network(data, block):
    """A block's nodes as the core names them: its ports, and every node inside its instances."""
    names = [name if name in ("sns", "vdda") else f"xcore.{name}" for name in block["ports"]]
    names += [name for name in data if any(name.startswith(f"xcore.{instance}.") for instance in block["instances"])]
    absent = [name for name in [*names, *(f"xcore.{node}" for node in block["inside"])] if name not in data]
    if absent:
        raise measure.MeasureError(f"no waveform of {', '.join(absent)}")
    return {f"v({name})": data[name] for name in names}


def reaches(time, stop, path):
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{path}: the record stops at {time[-1]:g} s, short of {stop:g} s")


def cycled(data, volts, stop, path):
    """Check that the record reaches its stop time and that both halves stacked again and again."""
    time = data["time"]
    reaches(time, stop, path)
    for half in ("a", "b"):
        rises = measure.edges(time, data[f"xcore.stk_{half}"], volts / 2, "rise")
        if len(rises) < STACKS:
            raise measure.MeasureError(f"half {half.upper()} stacked {len(rises)} times, {STACKS} needed")


def excursion(path, stop, volts, block):
    data = waveform.read(path, ["en", "xcore.stk_a", "xcore.stk_b"])
    cycled(data, volts, stop, path)
    nodes = network(data, block)
    worst, where = measure.excursion(nodes, volts)
    if not math.isfinite(worst):
        raise measure.MeasureError(f"{path}: the excursion is not finite")
    return worst, where[2:-1], len(nodes)


def loop_delay(path, volts, stop):
    """Loop delay and its share by stage, each a mean over the whole halves of both comparators.

    The delay runs from T passing the threshold to the end of the half, as the model bench takes it. Its
    shares end where the second stage falls through half supply, where the comparator output rises
    through half supply, and at the end of the half, which the phase logic sets."""
    columns = ["v(supply)", *(f"v(xcore.{node})" for node in DELAY_NODES)]
    data = waveform.read(path, columns)
    time = data["time"]
    reaches(time, stop, path)
    post.supply(data, volts)
    core = {"time": time, **{f"v({node})": data[f"v(xcore.{node})"] for node in DELAY_NODES}}
    halves = model.loop_halves(core, volts, KICK_SECONDS)
    for half in model.HALVES:
        if not halves["threshold"][half]:
            raise measure.MeasureError(f"{path}: comparator {half.upper()} ends no whole half after its first")
    ended = {half: measure.edges(time, core[f"v(con_{half})"], volts / 2, "fall", 0.1 * volts) for half in model.HALVES}
    ends = {"second": [], "output": []}
    for end, delay in zip(halves["end"], halves["delay"]):
        half = min(model.HALVES, key=lambda half: np.min(np.abs(ended[half] - end)))
        switched = {"second": measure.edges(time, core[f"v(xcomparator_{half}.second)"], volts / 2, "fall"),
                    "output": measure.edges(time, core[f"v(c{half})"], volts / 2, "rise")}
        for name, edges in switched.items():
            before = edges[(edges < end) & (edges > end - delay)]
            if not len(before):
                raise measure.MeasureError(f"{path}: comparator {half.upper()}'s {name} node did not switch in the loop delay before {end * 1e6:.4g} us")
            ends[name].append(end - before[-1])
    delay = float(np.mean(halves["delay"]))
    second, output = float(np.mean(ends["second"])), float(np.mean(ends["output"]))
    return {"delay": delay, "starved": delay - second, "inverter": second - output, "logic": output}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BLOCKS:
        raise SystemExit(f"usage: python3 -m ensora.block {{{','.join(BLOCKS)}}}")
    name = arguments[0]
    block = BLOCKS[name]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = supply()
    found = {}
    for run, stop in RUNS.items():
        found[run] = excursion(folder / f"{name}_{run}.dat", stop, volts, block)
        print(f"excursion_{run}_v = {found[run][0]:.6g}")
    worst = max(found, key=lambda run: found[run][0])
    print(f"excursion_v = {found[worst][0]:.6g}")
    print(f"nodes_checked = {found[worst][2]}")
    print(f"largest excursion at {found[worst][1]} with {worst}Ohm", file=sys.stderr)
    if name == "comparator":
        for run, (run_volts, stop) in DELAY_RUNS.items():
            for share, seconds in loop_delay(folder / f"{name}_{run}.dat", run_volts, stop).items():
                print(f"{share}_{run}_ns = {measure.finite(share, seconds * 1e9):.6g}")


if __name__ == "__main__":
    main()
