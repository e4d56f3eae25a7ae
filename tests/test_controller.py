"""The controller bench around the oscillator model, and the parser that reads it."""

import shutil

import pytest

from ensora import logic

CASES = [
    "reset",
    "single_50k_window_4",
    "single_100k_window_0",
    "single_100k_window_4",
    "single_100k_window_10",
    "single_200k_window_6",
    "single_200k_window_10",
    "window_15_clamped_to_10",
    "fault_shorted_sensor",
    "fault_10k",
    "fault_shorted_while_counting",
    "fault_open_sensor",
    "recovery_after_fault",
    "restart_at_shortest_low",
    "continuous_window_2",
    "start_held_high",
    "reset_during_conversion",
    "conversion_after_reset",
]
# Cases that fail today and stay in the bench; the sign-off's pending list gives their reasons.
LISTED_MISSES = set()


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the controller bench cannot run")
    return logic.parse(logic.run(tmp_path_factory.mktemp("controller_bench")))


def test_every_case_reported(bench):
    cases, _ = bench
    assert sorted(cases) == sorted(CASES)


def test_cases_pass_but_the_listed_misses(bench):
    cases, figures = bench
    failing = {name for name, (verdict, _) in cases.items() if verdict == "FAIL"}
    assert failing == LISTED_MISSES, {name: cases[name][1] for name in failing ^ LISTED_MISSES}
    assert figures["failures"] == len(LISTED_MISSES)
    assert figures["unknown_outputs"] == 0


SYNTHETIC = """PASS reset                        every output 0
FAIL fault_10k                    10 kOhm: fault 0
2 passed, 1 failed
failures = 1
unknown_outputs = 0
"""


def test_parse_reads_cases_and_figures():
    cases, figures = logic.parse(SYNTHETIC)
    assert cases["reset"][0] == "PASS"
    assert cases["fault_10k"] == ("FAIL", "10 kOhm: fault 0")
    assert figures == {"failures": 1, "unknown_outputs": 0}


@pytest.mark.parametrize("log", [
    SYNTHETIC.replace("failures = 1", "failures = 0"),
    SYNTHETIC.replace("unknown_outputs = 0\n", ""),
    SYNTHETIC + "failures = 1\n",
    SYNTHETIC + "PASS reset again\n",
    "",
])
def test_parse_refuses_a_record_that_does_not_add_up(log):
    with pytest.raises(logic.LogicError):
        logic.parse(log)
