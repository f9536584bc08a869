"""Datasheet curves from the records runs: ranked output error against input
(error_sweep, three corners) and ranking yield against input level (yield_op,
40 samples at slow_cold)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, SAMPLES, MeasureError, level_yield, sweep_errors  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
LEVELS = ["2.0", "5.0", "10.0", "15.0", "18.5"]


# PLOTS

def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, marker in zip(CORNERS, ["o", "s", "^"]):
        points = sweep_errors(corner)
        worst = max(abs(error) for _, error in points)
        print(f"error_sweep {corner}: worst {worst:.3f} uA over {len(points)} outputs")
        axes.plot([x for x, _ in points], [y for _, y in points], marker=marker, markersize=4,
                  linewidth=1, label=f"{corner} (worst {worst:.3f} uA)")
    axes.axhline(0.6, color="grey", linestyle="--", linewidth=1)
    axes.axhline(-0.6, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("input (uA)")
    axes.set_ylabel("ranked output - input (uA)")
    axes.set_title("Ranked output error, extracted rank_core (records error_sweep)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "error_vs_input.png"))

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    levels = [float(level) for level in LEVELS]
    yields = [level_yield(level) for level in LEVELS]
    for level, value in zip(LEVELS, yields):
        print(f"yield_op slow_cold base {level} uA: yield {value:.3f} over {SAMPLES} samples")
    axes.plot(levels, yields, marker="o")
    axes.axhline(0.95, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(0, 1.05)
    axes.set_xlabel("lowest of four inputs, 0.5 uA apart (uA)")
    axes.set_ylabel("ranking yield")
    axes.set_title("Ranking yield, 40 samples at slow_cold, extracted rank_core (records yield_op)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "yield_vs_level.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
