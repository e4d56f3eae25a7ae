"""Controller bench: ensora_ctrl around the oscillator model in Icarus, and its reset test."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "logic" / "controller_bench.sv", ROOT / "rtl" / "ensora_ctrl.sv",
           ROOT / "model" / "ensora_oscillator.sv"]
FIGURES = ("failures", "unknown_outputs")


class LogicError(RuntimeError):
    pass


def run(folder, sources=SOURCES):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    compiled = Path(folder) / "controller_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", "controller_bench",
                            "-o", str(compiled), *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "controller_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse(log):
    """Each case's verdict and the bench's figures; the figures must agree with the cases."""
    cases = {}
    for line in log.splitlines():
        match = re.match(r"(PASS|FAIL) (\S+)\s*(.*)", line)
        if match:
            if match.group(2) in cases:
                raise LogicError(f"case {match.group(2)} reported twice")
            cases[match.group(2)] = (match.group(1), match.group(3))
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", log)
        if len(found) != 1:
            raise LogicError(f"the bench printed {name} {len(found)} times, once expected")
        figures[name] = int(found[0])
    failing = sum(1 for verdict, _ in cases.values() if verdict == "FAIL")
    if not cases or failing != figures["failures"]:
        raise LogicError(f"{len(cases)} cases with {failing} failing, and the bench counted {figures['failures']} failures")
    return cases, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="controller_bench_"))
    try:
        cases, figures = parse(run(folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, (verdict, detail) in cases.items():
        print(f"# {verdict} {name}: {detail}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
