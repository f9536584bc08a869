"""Readers of the records runs that the datasheet curves are drawn from."""

import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
SAMPLES = 40


# ERROR AGAINST INPUT

def sweep_errors(corner):
    """(input, output - input) of every lit rank of the error_sweep frames."""
    log = os.path.join(RUNS, "ermine.sim.error_sweep", "spec", "error_sweep", corner, "run.log")
    outputs, _ = model_bench.transistor_frames(model_bench.read_text(log))
    frames = model_bench.deck_frames(os.path.join(ROOT, "records", "error_sweep.sp"), 10)
    if sorted(outputs) != list(range(len(frames))):
        raise MeasureError(f"{corner}: {len(outputs)} of {len(frames)} frames read")
    points = []
    for frame, values in outputs.items():
        for rank, expected in enumerate(model_bench.expected_ranks(frames[frame])):
            points.append((expected, values[rank] - expected))
    return sorted(points)


# YIELD AGAINST LEVEL

def ranked(log):
    match = re.search(r"^ranked = ([01])\s*$", model_bench.read_text(log), re.MULTILINE)
    if not match:
        raise MeasureError(f"{log}: no verdict")
    return int(match.group(1))


def level_yield(level):
    folder = os.path.join(RUNS, "ermine.sim.yield_op", "spec", "yield_op")
    verdicts = [ranked(os.path.join(folder, f"slow_cold_base_{level}_sample_{sample}", "run.log"))
                for sample in range(1, SAMPLES + 1)]
    return sum(verdicts) / len(verdicts)
