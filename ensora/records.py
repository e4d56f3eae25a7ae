"""Records too long for CI, on the oscillator model."""

import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import measure, model

CLOCK_SECONDS = 1 / 32e6
# Edges that the controller lets pass after wake before it counts
SKIP_EDGES = 2
WINDOWS = range(11)
NOISE_OHM = 100e3
RESOLUTION_OHMS = (50e3, 75e3, 100e3, 150e3, 200e3)
RESOLUTION_WINDOW = 10
CONVERSIONS = 64
# The slope of the code against resistance, from the model without noise at R (1 +/- STEP)
STEP = 0.01
SEED = 7


class RecordError(RuntimeError):
    pass


def codes(rises, periods, conversions, generator):
    """Counts of a free-running reference over back-to-back windows of a given number of periods, each
    window's first edge landing at a random phase of the clock."""
    needed = SKIP_EDGES + periods * conversions + 1
    if len(rises) < needed:
        raise RecordError(f"{len(rises)} edges, {needed} needed")
    edges = rises[SKIP_EDGES:needed:periods]
    spans = np.diff(edges) / CLOCK_SECONDS
    return np.floor(spans + generator.uniform(0, 1, len(spans))), spans


def corner_records(compiled, parameters, seed):
    generator = np.random.default_rng(seed)
    noise = []
    for window in WINDOWS:
        periods = 1 << window
        rises = model.model_rises(compiled, parameters, NOISE_OHM, SKIP_EDGES + periods * CONVERSIONS + 1,
                                  noise=True, seed=seed + window)
        counted, spans = codes(rises, periods, CONVERSIONS, generator)
        noise.append({"window": window, "periods": periods, "mean_code": float(np.mean(counted)),
                      "code_sigma": float(np.std(counted, ddof=1)), "span_sigma": float(np.std(spans, ddof=1))})
    resolution = []
    periods = 1 << RESOLUTION_WINDOW
    for resistance in RESOLUTION_OHMS:
        sloped = [model.model_rises(compiled, parameters, resistance * (1 + sign * STEP), SKIP_EDGES + periods + 1)
                  for sign in (-1, 1)]
        spans = [(rises[SKIP_EDGES + periods] - rises[SKIP_EDGES]) / CLOCK_SECONDS for rises in sloped]
        slope = (spans[1] - spans[0]) / (2 * STEP * resistance)
        rises = model.model_rises(compiled, parameters, resistance, SKIP_EDGES + periods * CONVERSIONS + 1,
                                  noise=True, seed=seed + 100 + int(resistance / 1e3))
        counted, _ = codes(rises, periods, CONVERSIONS, generator)
        sigma = float(np.std(counted, ddof=1))
        resolution.append({"resistance_ohm": resistance, "window": RESOLUTION_WINDOW, "mean_code": float(np.mean(counted)),
                           "code_sigma": sigma, "counts_per_ohm": float(slope), "ohm_sigma": sigma / slope,
                           "ppm": 1e6 * sigma / slope / resistance})
    for entry in noise + resolution:
        for name, value in entry.items():
            measure.finite(name, value)
    return {"noise": noise, "resolution": resolution}


def table(corner, records):
    lines = [f"{corner}: code noise at {NOISE_OHM / 1e3:g} kOhm, {CONVERSIONS} conversions each",
             "  window  periods  mean code  sigma (counts)  sigma (ppm)  without the clock's step (counts)  (ppm)"]
    for entry in records["noise"]:
        lines.append(f"  {entry['window']:6d}  {entry['periods']:7d}  {entry['mean_code']:9.1f}  {entry['code_sigma']:14.3f}"
                     f"  {1e6 * entry['code_sigma'] / entry['mean_code']:11.1f}  {entry['span_sigma']:33.3f}"
                     f"  {1e6 * entry['span_sigma'] / entry['mean_code']:5.1f}")
    lines.append(f"{corner}: resolution at window {RESOLUTION_WINDOW}")
    lines.append("  kOhm  mean code  counts/Ohm  sigma (counts)  sigma (Ohm)  sigma (ppm)")
    for entry in records["resolution"]:
        lines.append(f"  {entry['resistance_ohm'] / 1e3:4g}  {entry['mean_code']:9.1f}  {entry['counts_per_ohm']:10.4f}"
                     f"  {entry['code_sigma']:14.3f}  {entry['ohm_sigma']:11.2f}  {entry['ppm']:11.1f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensora.records")
    parser.add_argument("parameters", nargs="+", metavar="CORNER=PARAMETERS_JSON")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    results = {}
    printed = []
    compiled = model.compile_model(Path(tempfile.mkdtemp(prefix="records_", dir=out)))
    for index, pair in enumerate(options.parameters):
        corner, _, path = pair.partition("=")
        try:
            if not path or not Path(path).is_file():
                raise RecordError(f"no parameters file {path!r}; the model bench did not finish at this corner")
            parameters = json.loads(Path(path).read_text())
            results[corner] = corner_records(compiled, parameters, SEED + 1000 * index)
            printed.append(table(corner, results[corner]))
        except (RecordError, model.ModelError, measure.MeasureError, ValueError) as error:
            failed = True
            results[corner] = {"error": str(error)}
            printed.append(f"{corner}: FAILED: {error}")
        print(printed[-1])
    (out / "records.json").write_text(json.dumps(results, indent=1) + "\n")
    (out / "records.txt").write_text("\n".join(printed) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
