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

def verdict(log, name):
    """The 0/1 verdict NAME that a run printed."""
    match = re.search(rf"^{name} = ([01])\s*$", model_bench.read_text(log), re.MULTILINE)
    if not match:
        raise MeasureError(f"{log}: no {name}")
    return int(match.group(1))


def ranked(log):
    return verdict(log, "ranked")


def figure(log, name):
    """The number NAME that a run printed."""
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", model_bench.read_text(log), re.MULTILINE)
    if not match:
        raise MeasureError(f"{log}: no {name}")
    return float(match.group(1))


def sample_logs(bench, where):
    folder = os.path.join(RUNS, f"ermine.sim.{bench}", "spec", bench)
    return [os.path.join(folder, f"{where}_sample_{sample}", "run.log") for sample in range(1, SAMPLES + 1)]


def level_yield(level, spacing="0.5"):
    verdicts = [ranked(log) for log in sample_logs("yield_op", f"slow_cold_base_{level}_spacing_{spacing}")]
    return sum(verdicts) / len(verdicts)


# HELD OUTPUTS AND FLAGS UNDER MISMATCH

def spread(values):
    """Standard deviation about the mean, over at least two values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def held_errors(logs, side):
    """Every rank's held-output error on the high or low channel of output_copy."""
    return [figure(log, f"error_{side}_ua_rank{rank}") for log in logs for rank in range(4)]


def held_sigma(corner, level):
    """Sigma of the held outputs at one level, pooled over the four ranks.
    2 uA is the low channel of the 20 uA runs; other levels are the high channel."""
    if float(level) == 2.0:
        return spread(held_errors(sample_logs("output_copy", f"{corner}_high_20.0"), "low"))
    return spread(held_errors(sample_logs("output_copy", f"{corner}_high_{level}"), "high"))


def flag_yield(corner):
    verdicts = [verdict(log, "correct") for log in sample_logs("flags_mismatch", corner)]
    return sum(verdicts) / len(verdicts)
