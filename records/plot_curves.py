"""Datasheet curves from the records runs: ranked output error against input
(error_sweep, three corners), ranking yield against input level at 0.5 and
0.25 uA spacing (yield_op, 40 samples at slow_cold), sigma of the held outputs
against input (output_copy, 40 samples at slow_cold and fast_hot) and flag
yield (flags_mismatch, 40 samples at slow_cold and fast_hot)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, SAMPLES, MeasureError, flag_yield, held_sigma, level_yield, sweep_errors  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
LEVELS = ["2.0", "5.0", "10.0", "15.0", "18.5"]
HELD_LEVELS = ["2.0", "5.0", "10.0", "15.0", "20.0"]
MISMATCH_CORNERS = ["slow_cold", "fast_hot"]


# PLOTS

def error_curve():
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


def yield_curve():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    levels = [float(level) for level in LEVELS]
    for spacing, marker in [("0.5", "o"), ("0.25", "s")]:
        yields = [level_yield(level, spacing) for level in LEVELS]
        for level, value in zip(LEVELS, yields):
            print(f"yield_op slow_cold base {level} uA spacing {spacing} uA: yield {value:.3f} over {SAMPLES} samples")
        axes.plot(levels, yields, marker=marker, label=f"{spacing} uA apart")
    axes.axhline(0.95, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(0, 1.05)
    axes.set_xlabel("lowest of four inputs (uA)")
    axes.set_ylabel("ranking yield")
    axes.set_title("Ranking yield, 40 samples at slow_cold, extracted rank_core (records yield_op)",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "yield_vs_level.png"))


def held_curve():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    levels = [float(level) for level in HELD_LEVELS]
    for corner, marker in zip(MISMATCH_CORNERS, ["s", "^"]):
        spreads = [3 * held_sigma(corner, level) for level in HELD_LEVELS]
        for level, value in zip(HELD_LEVELS, spreads):
            print(f"output_copy {corner} {level} uA: 3 sigma {value:.3f} uA over {SAMPLES} samples and 4 ranks")
        axes.plot(levels, spreads, marker=marker, label=corner)
    axes.axhline(0.6, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("input (uA)")
    axes.set_ylabel("3 sigma of held output (uA)")
    axes.set_title("Held outputs under mismatch, 40 samples, schematic (records output_copy)",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "held_sigma_vs_input.png"))


def flag_curve():
    figure, axes = plt.subplots(figsize=(4, 2.6), dpi=100)
    yields = [flag_yield(corner) for corner in MISMATCH_CORNERS]
    for corner, value in zip(MISMATCH_CORNERS, yields):
        print(f"flags_mismatch {corner}: yield {value:.3f} over {SAMPLES} samples")
    axes.bar(MISMATCH_CORNERS, yields, width=0.5)
    axes.axhline(0.95, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(0, 1.05)
    axes.set_ylabel("both flags right, four cases")
    axes.set_title("Flag yield, 40 samples (records flags_mismatch)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "flag_yield.png"))


CURVES = {"error": error_curve, "yield": yield_curve, "held": held_curve, "flags": flag_curve}


def main(names):
    """Draw the named curves, every curve when none is named."""
    for name in names:
        if name not in CURVES:
            raise MeasureError(f"no curve named {name}; choose from {', '.join(CURVES)}")
    for name in names or list(CURVES):
        CURVES[name]()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
