import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_reports_the_cpu_time_of_the_ngspice_above_it(tmp_path):
    # A shell reached through a link named ngspice stands in for the simulator's shell command.
    (tmp_path / "ngspice").symlink_to("/bin/sh")
    run = subprocess.run([str(tmp_path / "ngspice"), "-c", f"{sys.executable} -m ensora.cpu_time; true"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("ngspice CPU time: ") and run.stdout.rstrip().endswith(" s")


def test_fails_without_ngspice_above_it():
    run = subprocess.run([sys.executable, "-m", "ensora.cpu_time"], capture_output=True, text=True, cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert run.returncode != 0
    assert "no ngspice process" in run.stderr
