"""Runs the conversion controller in ngspice through d_cosim and checks one conversion."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = ROOT / "spice" / "ensora_ctrl_cosim.spice"
VVP_REFERENCE = "$ROOT/build/rtl/ensora_ctrl.vvp"

SUPPLY = 1.8
CLOCK_HZ = 32e6
OSC_PERIOD = 1.003e-6
WINDOW = 2
STOP_TIME = 12e-6
SAMPLE_TIME = 11.5e-6
# The flag run raises shorted in the middle of the count, which would end near 8.25 us.
FLAG_TIME = 5e-6

PORTS = (
    "clk rst_n start continuous window0 window1 window2 window3 osc shorted en "
    + " ".join(f"code{bit}" for bit in range(20))
    + " valid busy fault vdd vss"
)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the co-simulation cannot run")
    return path


def window_level(bit):
    return SUPPLY if (WINDOW >> bit) & 1 else 0.0


def deck_text(flag_time=None):
    window_sources = "\n".join(
        f"vwindow{bit} window{bit} 0 {window_level(bit)}" for bit in range(4)
    )
    code_measures = "\n".join(
        f"meas tran code{bit} find v(code{bit}) at={SAMPLE_TIME}" for bit in range(20)
    )
    half = OSC_PERIOD / 2 - 0.5e-9
    if flag_time is None:
        shorted_source = "0"
        valid_measure = f"meas tran valid_rise when v(valid)={SUPPLY / 2} rise=1"
    else:
        shorted_source = f"pwl(0 0 {flag_time} 0 {flag_time + 0.5e-9} {SUPPLY})"
        valid_measure = "meas tran valid_high max v(valid)"
    return f"""controller co-simulation, one conversion at window {WINDOW}
.include ensora_ctrl_cosim.spice

vvdd vdd 0 {SUPPLY}
vvss vss 0 0
vclk clk 0 pulse(0 {SUPPLY} 0 0.5n 0.5n 15.125n 31.25n)
vreset rst_n 0 pwl(0 0 100n 0 100.5n {SUPPLY})
vstart start 0 pwl(0 0 300n 0 300.5n {SUPPLY} 600n {SUPPLY} 600.5n 0)
vcontinuous continuous 0 0
{window_sources}
vosc osc 0 pulse(0 {SUPPLY} 137n 0.5n 0.5n {half} {OSC_PERIOD})
vshorted shorted 0 {shorted_source}

xcontroller {PORTS} ensora_ctrl_cosim
ren en en_load 1k
cen en_load 0 20f

.control
set num_threads=1
tran 0.5n {STOP_TIME}
meas tran en_rise when v(en)={SUPPLY / 2} rise=1
meas tran en_fall when v(en)={SUPPLY / 2} fall=1
meas tran en_high max v(en)
{valid_measure}
meas tran fault_end find v(fault) at={SAMPLE_TIME}
{code_measures}
.endc
.end
"""


def simulate(tmp_path_factory, name, deck):
    ngspice = tool("ngspice")
    tool("iverilog")
    make = tool("make")
    if not SUBCIRCUIT.is_file():
        pytest.fail(f"missing {SUBCIRCUIT}")

    folder = tmp_path_factory.mktemp(name)
    build = folder / "build"
    compiled = build / "rtl" / "ensora_ctrl.vvp"
    result = subprocess.run(
        [make, "-f", "rtl/rtl.mk", f"BUILD={build}", str(compiled)],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 0 and compiled.is_file(), result.stdout + result.stderr

    # ngspice lowers the case of a path in sim_args, so the deck reaches the
    # compiled controller through a lower-case link beside it.
    (folder / "ensora_ctrl.vvp").symlink_to(compiled)
    text = SUBCIRCUIT.read_text()
    assert text.count(VVP_REFERENCE) == 1, "the subcircuit no longer names the .vvp as expected"
    (folder / "ensora_ctrl_cosim.spice").write_text(
        text.replace(VVP_REFERENCE, "ensora_ctrl.vvp")
    )
    (folder / "deck.spice").write_text(deck)

    run = subprocess.run(
        [ngspice, "-b", "deck.spice"], capture_output=True, text=True, cwd=folder,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log

    # A missing .vvp or a port list that does not match the module only gives
    # warnings, and the run then goes on with the outputs held low.
    assert "Unable to open input file" not in log, log
    assert "mismatched XSPICE/co-simulator" not in log, log

    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    names = ["en_rise", "en_fall", "en_high", "fault_end"]
    names += [f"code{bit}" for bit in range(20)]
    missing = [name for name in names if name not in values]
    assert not missing, f"measures missing: {missing}\n{log}"
    return values


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    values = simulate(tmp_path_factory, "ctrl_cosim", deck_text())
    assert "valid_rise" in values, "no measure of valid's rise"
    return values


@pytest.fixture(scope="module")
def flagged(tmp_path_factory):
    values = simulate(tmp_path_factory, "ctrl_cosim_flagged", deck_text(FLAG_TIME))
    assert "valid_high" in values, "no measure of valid's highest level"
    return values


def test_enable_rises_with_supply_level(measures):
    assert 0.3e-6 < measures["en_rise"] < 3e-6
    assert measures["en_high"] > 0.95 * SUPPLY


def test_valid_rises_as_enable_falls(measures):
    assert measures["valid_rise"] > measures["en_rise"]
    assert abs(measures["valid_rise"] - measures["en_fall"]) < 1e-9
    assert measures["fault_end"] < 0.1 * SUPPLY


def test_code_matches_period(measures):
    code = sum(
        (1 << bit) for bit in range(20) if measures[f"code{bit}"] > SUPPLY / 2
    )
    expected = (1 << WINDOW) * OSC_PERIOD * CLOCK_HZ
    assert abs(code - expected) <= 1.0, f"code {code}, expected {expected:.2f}"


def test_shorted_flag_ends_the_conversion_with_fault(flagged):
    assert flagged["en_rise"] < FLAG_TIME
    assert FLAG_TIME < flagged["en_fall"] < FLAG_TIME + 5 / CLOCK_HZ
    assert flagged["fault_end"] > 0.9 * SUPPLY
    assert flagged["valid_high"] < 0.1 * SUPPLY
