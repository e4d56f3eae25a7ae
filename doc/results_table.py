"""Prints the results table of the README and the datasheet from a sign-off run's values.csv."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def main(values="build/signoff/ensora/spec/values.csv", limits="signoff/ensora.limits.toml"):
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    found = defaultdict(dict)
    for entry in csv.DictReader(open(values)):
        corner = entry["where"].split()[0]
        found[entry["row"]].setdefault(corner, []).append((float(entry["value"]), entry["netlist"]))
    print("| Row | Limit | tt | slow | fast | Unit | Source |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        bound = " ".join(part for part in (f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else "") if part)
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
        print(f"| {row['name']}{stretch} | {bound} | {' | '.join(cells)} | {row.get('unit', '')} | {', '.join(sorted(sources)) or 'not built'} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
