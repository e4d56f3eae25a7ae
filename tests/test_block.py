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
    if bench == "comparator":
        for name, shares in DELAYS.items():
            write(folder / f"comparator_{name}.dat", delay_record(block.DELAY_RUNS[name][0], shares))


# Loop delay records: halves of 100 ns in turn, 2 ns apart, each with its threshold crossing, second-stage
# fall and output rise at known times before its end. Delay, second to end and output to end, in ns.
DELAYS = {"1v62": (9.0, 3.5, 1.5), "1v98": (7.0, 2.5, 1.0)}
HALF, GAP, STEP = 100e-9, 2e-9, 0.05e-9


def ramp(time, moments, low, high, width):
    """A level that starts at low and crosses the middle at each moment in turn with an edge of the given width."""
    value = np.full_like(time, low)
    level = low
    for moment in moments:
        target = high if level == low else low
        value = np.where(time > moment - width / 2, level + (target - level) * np.clip((time - moment + width / 2) / width, 0, 1), value)
        level = target
    return value


def delay_record(volts, shares, stop=1e-6, kick=5e-3):
    """Both comparators' nodes over halves that alternate, with a kick on T and the gate just before each end."""
    delay, second, output = (share * 1e-9 for share in shares)
    time = np.arange(0, stop + STEP / 2, STEP)
    joins = 50e-9 + np.arange(int((stop - 60e-9) // (HALF + GAP))) * (HALF + GAP)
    columns = {"time": time, "v(supply)": np.full_like(time, volts)}
    zeroed, idle, start, threshold = 0.7, 0.545 * volts, 0.94 * volts, 0.5 * volts
    for index, half in enumerate("ab"):
        own = joins[index::2]
        ends = own + HALF
        columns[f"v(xcore.con_{half})"] = ramp(time, np.sort(np.concatenate([own, ends])), 0, volts, 1e-9)
        columns[f"v(xcore.zero_{half})"] = ramp(time, np.sort(np.concatenate([[5e-9], own - 10e-9, ends + 10e-9])), 0, volts, 1e-9)
        node, gate = np.full_like(time, idle), np.full_like(time, zeroed)
        for join, end in zip(own, ends):
            during = (time >= join) & (time <= end)
            crossing = end - delay
            level = start + (threshold - start) * (time[during] - join) / (crossing - join)
            node[during] = level
            gate[during] = zeroed + level - threshold
            kicked = (time > end - 0.5e-9) & (time < end - 0.3e-9)
            node[kicked] = threshold + kick
            gate[kicked] = zeroed + kick
        columns[f"v(xcore.t{half})"], columns[f"v(xcore.xcomparator_{half}.gate)"] = node, gate
        columns[f"v(xcore.xcomparator_{half}.second)"] = ramp(time, np.sort(np.concatenate([ends - second, ends + 5e-9])), volts, 0, 0.5e-9)
        columns[f"v(xcore.c{half})"] = ramp(time, np.sort(np.concatenate([ends - output, ends + 5e-9])), 0, volts, 0.2e-9)
    return columns


def figures(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VOLTS))
    monkeypatch.setattr(block, "DELAY_RUNS", {name: (volts, 1e-6) for name, (volts, _) in block.DELAY_RUNS.items()})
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


def test_comparator_loop_delay_and_its_shares(folder, capsys):
    runs(folder, bench="comparator")
    block.main(["comparator"])
    found = figures(capsys)
    for name, (delay, second, output) in DELAYS.items():
        assert found[f"delay_{name}_ns"] == pytest.approx(delay, abs=0.01)
        assert found[f"starved_{name}_ns"] == pytest.approx(delay - second, abs=0.01)
        assert found[f"inverter_{name}_ns"] == pytest.approx(second - output, abs=0.01)
        assert found[f"logic_{name}_ns"] == pytest.approx(output, abs=0.01)


def test_kick_after_the_decision_is_not_a_crossing(folder):
    columns = delay_record(1.62, DELAYS["1v62"])
    path = folder / "comparator_1v62.dat"
    write(path, columns)
    assert block.loop_delay(path, 1.62, 1e-6)["delay"] == pytest.approx(9e-9, abs=1e-11)
    core = {"time": columns["time"], **{name.replace("xcore.", ""): value for name, value in columns.items() if name != "time"}}
    with pytest.raises(block.model.ModelError, match="2 times"):
        block.model.loop_halves(core, 1.62)


def test_loop_delay_at_the_wrong_supply_fails(folder):
    path = folder / "comparator_1v98.dat"
    write(path, delay_record(1.8, DELAYS["1v98"]))
    with pytest.raises(measure.MeasureError, match="supply"):
        block.loop_delay(path, 1.98, 1e-6)


def test_loop_delay_record_that_stops_short_fails(folder):
    path = folder / "comparator_1v62.dat"
    write(path, delay_record(1.62, DELAYS["1v62"], stop=0.8e-6))
    with pytest.raises(measure.MeasureError, match="short"):
        block.loop_delay(path, 1.62, 1e-6)


@pytest.mark.parametrize("run, volts, node, message", [
    ("1v62", 1.62, "v(xcore.con_b)", "ends no whole half"),
    ("1v98", 1.98, "v(xcore.ca)", "output"),
])
def test_comparator_node_that_never_switches_fails(folder, run, volts, node, message):
    columns = delay_record(volts, DELAYS[run])
    columns[node] = np.zeros_like(columns["time"])
    path = folder / f"comparator_{run}.dat"
    write(path, columns)
    with pytest.raises(measure.MeasureError, match=message):
        block.loop_delay(path, volts, 1e-6)


def test_missing_delay_run_fails(folder):
    runs(folder, bench="comparator")
    (folder / "comparator_1v98.dat").unlink()
    with pytest.raises(waveform.WaveformError):
        block.main(["comparator"])


def test_delay_record_without_the_second_stage_fails(folder):
    columns = delay_record(1.62, DELAYS["1v62"])
    del columns["v(xcore.xcomparator_a.second)"]
    path = folder / "comparator_1v62.dat"
    write(path, columns)
    with pytest.raises(waveform.WaveformError, match="second"):
        block.loop_delay(path, 1.62, 1e-6)
