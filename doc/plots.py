"""Draws the datasheet's plots from a sign-off run's folders: period against resistance, and a wake-up."""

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


def main(run="build/signoff/ensora/spec", out="doc"):
    run, out = Path(run), Path(out)
    period_against_resistance(run, out)
    wake(run, out)


if __name__ == "__main__":
    main(*sys.argv[1:])
