"""Runs the conversion controller's self-checking bench in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "ctrl_bench.sv", ROOT / "rtl" / "ensora_ctrl.sv"]
CASES = [
    "reset",
    "single_window_0",
    "single_window_4",
    "single_window_10",
    "window_15_clamped_to_10",
    "window_10_slow_200k",
    "fault_shorted_sensor",
    "fault_10k",
    "fault_open_sensor",
    "recovery_after_fault",
    "restart_waits",
    "continuous_window_2",
    "reset_during_conversion",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the controller bench cannot run")
    return path


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in SOURCES:
        if not source.is_file():
            pytest.fail(f"missing source {source}")

    folder = tmp_path_factory.mktemp("ctrl_bench")
    compiled = folder / "ctrl_bench.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES)],
        capture_output=True, text=True, cwd=folder,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [vvp, "-n", str(compiled)], capture_output=True, text=True, cwd=folder,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_every_case_passes(bench_log):
    lines = bench_log.splitlines()
    results = {}
    for line in lines:
        match = re.match(r"(PASS|FAIL) (\S+)", line)
        if match:
            results[match.group(2)] = match.group(1)

    missing = [case for case in CASES if case not in results]
    assert not missing, f"cases not reported: {missing}\n{bench_log}"
    failing = [case for case, verdict in results.items() if verdict != "PASS"]
    assert not failing, f"failing cases: {failing}\n{bench_log}"


def test_summary_line(bench_log):
    summaries = [
        re.fullmatch(r"(\d+) passed, (\d+) failed", line.strip())
        for line in bench_log.splitlines()
    ]
    summaries = [match for match in summaries if match]
    assert len(summaries) == 1, f"expected one summary line\n{bench_log}"
    passed, failed = (int(group) for group in summaries[0].groups())
    assert failed == 0, bench_log
    assert passed == len(CASES), bench_log
