"""Draws the datasheet's plots: period against resistance and a wake-up from a sign-off run's folders, and
the code noise and resolution from the model's records."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ensora import measure, post, waveform  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def period_against_resistance(run, out):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        periods = []
        for kilohms in (50, 100, 200):
            data = waveform.read(run / "linearity" / corner / f"linearity_{kilohms}k.dat", ["v(osc)", "v(en)"])
            volts = data["v(en)"].max()
            start = measure.edges(data["time"], data["v(en)"], volts / 2, "rise", 0.1 * volts)[0]
            edges = measure.edges(data["time"], data["v(osc)"], volts / 2, "rise", 0.1 * volts, post.SHORTEST_PULSE)
            edges = edges[edges > start][1:5]
            periods.append((edges[-1] - edges[0]) / 3 * 1e6)
        axes.plot((50, 100, 200), periods, "o-", label=corner)
    axes.set_xlabel("sensor resistance (kOhm)")
    axes.set_ylabel("period (us)")
    axes.set_title("Period, schematic, sign-off run", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "period_vs_resistance.png")


def wake(run, out):
    data = waveform.read(run / "wake" / "tt" / "wake.dat", ["v(osc)", "v(en)", "v(xcore.stk_a)", "v(xcore.stk_b)"])
    time = data["time"] * 1e6
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot(time, data["v(en)"] + 4.2, label="EN")
    axes.plot(time, data["v(xcore.stk_a)"] + 2.1, label="STACK A")
    axes.plot(time, data["v(xcore.stk_b)"] + 2.1, label="STACK B", alpha=0.7)
    axes.plot(time, data["v(osc)"], label="osc")
    axes.set_xlabel("time (us)")
    axes.set_yticks([])
    axes.set_title("Wake at tt, 100 kOhm, schematic, sign-off run", fontsize=9)
    axes.legend(fontsize=7, loc="upper right", ncol=4)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def code_noise(records, out):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        entries = records[corner]["noise"]
        periods = [entry["periods"] for entry in entries]
        axes.loglog(periods, [1e6 * entry["code_sigma"] / entry["mean_code"] for entry in entries], "o-", label=f"{corner}")
        axes.loglog(periods, [1e6 * entry["span_sigma"] / entry["mean_code"] for entry in entries], ".:", color=axes.lines[-1].get_color(),
                    label=f"{corner}, without the clock's step")
    axes.set_xlabel("periods in the window (2^window)")
    axes.set_ylabel("code noise, rms (ppm of the code)")
    axes.set_title("Code noise at 100 kOhm, model, make records", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "code_noise.png")


def resolution(records, out):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        entries = records[corner]["resolution"]
        axes.plot([entry["resistance_ohm"] / 1e3 for entry in entries], [entry["ohm_sigma"] for entry in entries], "o-", label=corner)
    axes.set_xlabel("sensor resistance (kOhm)")
    axes.set_ylabel("resolution, rms (Ohm)")
    axes.set_title("Resolution at window 10, model, make records", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "resolution.png")


def main(run="build/signoff/ensora/spec", out="doc", records="build/records/records.json"):
    run, out = Path(run), Path(out)
    if run.is_dir():
        period_against_resistance(run, out)
        wake(run, out)
    if Path(records).is_file():
        found = json.loads(Path(records).read_text())
        code_noise(found, out)
        resolution(found, out)


if __name__ == "__main__":
    main(*sys.argv[1:])
