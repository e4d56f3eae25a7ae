import numpy as np
import pytest

from ensora import block, measure, waveform

BOOST = block.BLOCKS["boost"]

VOLTS = 1.8


def record(stop, peaks=None):
    """Nodes of a core run: both STACK phases toggling, every node of both blocks at mid-rail but for the given peaks."""
    time = np.linspace(0, stop, 4001)
    columns = {"time": time, "en": VOLTS * (time > 0.2e-6)}
    phase = (time * 2e6) % 1 < 0.5
    columns["xcore.stk_a"] = VOLTS * (phase & (time > 1e-6))
    columns["xcore.stk_b"] = VOLTS * (~phase & (time > 1e-6))
    for drawn in block.BLOCKS.values():
        for port in drawn["ports"]:
            name = port if port in ("sns", "vdda") else f"xcore.{port}"
            if port not in ("stk_a", "stk_b"):
                columns[name] = np.full_like(time, VOLTS / 2)
        for node in drawn["inside"]:
            columns[f"xcore.{node}"] = np.full_like(time, VOLTS / 2)
    columns["vdda"] = np.full_like(time, VOLTS)
    # A node of another block beyond the rails, which the boost figure must not see
    columns["xcore.xphase.n1"] = np.full_like(time, VOLTS + 1.0)
    for name, peak in (peaks or {}).items():
        columns[name] = columns[name] + peak * np.exp(-(((time - stop / 2) / (stop / 50)) ** 2))
    return columns


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def runs(folder, peaks=None, stops=None, bench="boost"):
    for name, stop in block.RUNS.items():
        write(folder / f"{bench}_{name}.dat", record((stops or {}).get(name, stop), (peaks or {}).get(name)))


def figures(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VOLTS))
    return tmp_path


def test_top_plate_above_the_rail(folder, capsys):
    runs(folder, {"100k": {"xcore.ta": VOLTS / 2 + 0.2}})
    block.main(["boost"])
    found = figures(capsys)
    assert found["excursion_100k_v"] == pytest.approx(0.2, abs=2e-3)
    assert found["excursion_v"] == pytest.approx(0.2, abs=2e-3)
    assert found["excursion_50k_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["nodes_checked"] == len(BOOST["ports"]) + len(BOOST["inside"])


def test_inner_node_below_ground(folder, capsys):
    runs(folder, {"200k": {"xcore.xboost.ba": -(VOLTS / 2 + 0.12)}})
    block.main(["boost"])
    found = figures(capsys)
    assert found["excursion_200k_v"] == pytest.approx(0.12, abs=2e-3)
    assert found["excursion_v"] == pytest.approx(0.12, abs=2e-3)


@pytest.mark.parametrize("first, second", [("50k", "200k"), ("200k", "50k")])
def test_worst_resistance_in_either_order(folder, capsys, first, second):
    runs(folder, {first: {"xcore.tb": VOLTS / 2 + 0.25}, second: {"xcore.tb": VOLTS / 2 + 0.1}})
    block.main(["boost"])
    found = figures(capsys)
    assert found["excursion_v"] == pytest.approx(0.25, abs=2e-3)
    assert found[f"excursion_{second}_v"] == pytest.approx(0.1, abs=2e-3)


def test_other_blocks_are_not_judged(folder, capsys):
    runs(folder)
    block.main(["boost"])
    assert figures(capsys)["excursion_v"] == pytest.approx(0.0, abs=1e-9)


def test_record_that_stops_short_fails(folder):
    runs(folder, stops={"200k": 7e-6})
    with pytest.raises(measure.MeasureError, match="short"):
        block.main(["boost"])


def test_half_that_never_stacks_fails(folder):
    runs(folder)
    columns = record(block.RUNS["50k"])
    columns["xcore.stk_b"] = np.zeros_like(columns["time"])
    write(folder / "boost_50k.dat", columns)
    with pytest.raises(measure.MeasureError, match="half B"):
        block.main(["boost"])


def test_missing_inner_node_fails(folder):
    runs(folder)
    columns = record(block.RUNS["100k"])
    del columns["xcore.xboost.mb"]
    write(folder / "boost_100k.dat", columns)
    with pytest.raises(measure.MeasureError, match="xboost.mb"):
        block.main(["boost"])


def test_missing_run_fails(folder):
    runs(folder)
    (folder / "boost_200k.dat").unlink()
    with pytest.raises(waveform.WaveformError):
        block.main(["boost"])


def test_garbled_record_fails(folder):
    runs(folder)
    path = folder / "boost_50k.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(waveform.WaveformError):
        block.main(["boost"])


def test_unknown_supply_fails(folder, monkeypatch):
    runs(folder)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        block.main(["boost"])


def test_comparator_gate_above_the_rail(folder, capsys):
    runs(folder, {"200k": {"xcore.xcomparator_b.gate": VOLTS / 2 + 0.25}}, bench="comparator")
    block.main(["comparator"])
    found = figures(capsys)
    assert found["excursion_200k_v"] == pytest.approx(0.25, abs=2e-3)
    assert found["excursion_v"] == pytest.approx(0.25, abs=2e-3)


def test_comparator_does_not_judge_the_boost_network(folder, capsys):
    runs(folder, {"100k": {"xcore.xboost.ba": -(VOLTS / 2 + 0.4)}}, bench="comparator")
    block.main(["comparator"])
    assert figures(capsys)["excursion_v"] == pytest.approx(0.0, abs=1e-9)


def test_unknown_block_fails(folder):
    with pytest.raises(SystemExit):
        block.main(["replica"])
