"""Prints the results tables of the README and the datasheet from a sign-off run's values.csv."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# Parameter, conditions, the rows that hold it (nominal first), and the source when the tool's label
# does not say it
PARAMETERS = [
    ("Frequency", "100 kOhm, each corner; tt under mismatch (limit at tt only)", ["function_typical", "function_mismatch"], None),
    ("Code against the measured period", "100 kOhm, window 2, one phase of the reference clock, each corner", ["function"], None),
    ("Third period after wake against the steady period", "100 kOhm, each corner; tt under mismatch", ["wake", "wake_mismatch"], None),
    ("Nonlinearity", "50, 100 and 200 kOhm, each corner", ["linearity"], None),
    ("Supply sensitivity", "1.62 to 1.98 V, 27 C, 100 kOhm; slow and fast under mismatch", ["supply", "supply_mismatch"], None),
    ("Temperature drift", "-20 to 85 C, 100 kOhm; tt under mismatch", ["drift", "drift_mismatch"], None),
    ("Period jitter, rms (estimate from .noise)", "100 kOhm, each corner", ["jitter"], None),
    ("Active current", "VDDA (analog blocks and sensor), 1.8 V, 27 C, 100 kOhm", ["active_current"], None),
    ("Energy per cycle (stretch row)", "1.8 V, 27 C, 100 kOhm", ["energy_stretch"], None),
    ("Power-down current", "VDDA (analog blocks and sensor), fast, 1.98 V, 85 C, clock stopped", ["powerdown_current"], None),
    ("Excursion beyond the rails", "100 kOhm, through wake and power-down, each corner", ["headroom"], None),
    ("Replica bias phase margin", "each corner", ["bias_stability"], None),
    ("Replica bias start-up", "to 1 % after EN, each corner", ["bias_startup"], None),
    ("Model period against the core", "50, 100 and 200 kOhm, each corner", ["model_agreement"], "model against the core"),
    ("Controller bench failures", "18 cases around the model", ["logic_bench"], "RTL and model, Icarus"),
    ("Unknown outputs after reset", "Icarus", ["logic_reset"], "RTL, Icarus"),
    ("Routing and DRC violations", "stock flow, sky130_fd_sc_hd", ["flow_violations"], "routed controller"),
    ("Setup slack", "32 MHz, slow and fast, 5 % derate", ["flow_setup_slack"], "routed controller"),
    ("Hold slack", "32 MHz, slow and fast, 5 % derate", ["flow_hold_slack"], "routed controller"),
]


# The sign-off tool calls a run "schematic" unless every block is extracted
LABELS = {"schematic": "transistors, boost and comparators extracted"}

# Rows whose source the tool's label does not say
ROW_SOURCES = {"model_agreement": "model against the core", "logic_bench": "RTL and model, Icarus",
               "logic_reset": "RTL, Icarus", "flow_violations": "routed controller",
               "flow_setup_slack": "routed controller", "flow_hold_slack": "routed controller"}

# Figures that no row holds at every corner, read from the bench's own printout
PRINTED = {"function_typical": ("wake", "frequency_mhz")}


def read(values):
    found = defaultdict(lambda: defaultdict(list))
    for entry in csv.DictReader(open(values)):
        found[entry["row"]][entry["where"].split()[0]].append((float(entry["value"]), entry["netlist"]))
    return found


def printed(values, row, found):
    """The row's figure at the corners it does not bind, from the bench's post log beside values.csv."""
    if row not in PRINTED:
        return []
    bench, figure = PRINTED[row]
    extra = []
    for corner in CORNERS:
        if corner in found[row]:
            continue
        log = Path(values).parent / bench / corner / "post.log"
        lines = [line for line in log.read_text().splitlines() if line.startswith(f"{figure} = ")] if log.is_file() else []
        if len(lines) != 1:
            raise SystemExit(f"{log}: {figure} printed {len(lines)} times, once expected")
        extra.append((float(lines[0].split("=")[1]), found[row]["tt"][0][1]))
    return extra


def bound(row):
    return " ".join(part for part in (f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else "") if part)


def rows_table(rows, found):
    print("| Row | Limit | tt | slow | fast | Unit | Source |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        cells, sources = [], set()
        for corner in CORNERS:
            values = found[row["name"]].get(corner, [])
            sources |= {netlist for _, netlist in values}
            numbers = [value for value, _ in values]
            if row.get("corners") and corner not in row["corners"]:
                cells.append("-")
            elif not numbers:
                cells.append("not run")
            elif len(numbers) == 1:
                cells.append(f"{numbers[0]:.4g}")
            else:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
        stretch = " (stretch)" * bool(row.get("stretch"))
        source = ROW_SOURCES.get(row["name"]) or ", ".join(sorted(sources)) or "not built"
        print(f"| {row['name']}{stretch} | {bound(row)} | {' | '.join(cells)} | {row.get('unit', '')} | {source} |")


def parameters_table(rows, found, values_path):
    by_name = {row["name"]: row for row in rows}
    print("| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for parameter, conditions, names, source in PARAMETERS:
        values = [(value, netlist) for name in names for corner in CORNERS for value, netlist in found[name].get(corner, [])]
        values += printed(values_path, names[0], found)
        if not values:
            print(f"| {parameter} | {conditions} | not run | not run | not run | {by_name[names[0]].get('unit', '')} | {bound(by_name[names[0]])} | not built |")
            continue
        numbers = [value for value, _ in values]
        typical = found[names[0]].get("tt") or found[names[0]].get(CORNERS[1]) or found[names[0]].get(CORNERS[2])
        typical = f"{typical[0][0]:.4g}" if typical and "tt" in found[names[0]] else "-"
        source = source or ", ".join(sorted({LABELS.get(netlist, netlist) for _, netlist in values}))
        print(f"| {parameter} | {conditions} | {min(numbers):.4g} | {typical} | {max(numbers):.4g} | {by_name[names[0]].get('unit', '')} "
              f"| {bound(by_name[names[0]])} | {source} |")


def main(values="build/signoff/ensora/spec/values.csv", limits="signoff/ensora.limits.toml", kind="rows"):
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    found = read(values)
    if kind == "parameters":
        parameters_table(rows, found, values)
    else:
        rows_table(rows, found)


if __name__ == "__main__":
    main(*sys.argv[1:])
