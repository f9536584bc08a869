import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Verdicts(unittest.TestCase):

    def test_ranked(self):
        self.assertEqual(runs.ranked(os.path.join(CASES, "records_ranked.log")), 1)

    def test_not_ranked(self):
        self.assertEqual(runs.ranked(os.path.join(CASES, "records_unranked.log")), 0)

    def test_stopped_run_fails(self):
        with self.assertRaises(MeasureError):
            runs.ranked(os.path.join(CASES, "records_stopped.log"))

    def test_flag_verdict(self):
        self.assertEqual(runs.verdict(os.path.join(CASES, "records_ranked.log"), "ranked"), 1)
        with self.assertRaises(MeasureError):
            runs.verdict(os.path.join(CASES, "records_ranked.log"), "correct")

    def test_held_errors_in_rank_order(self):
        log = os.path.join(CASES, "records_output_copy.log")
        self.assertEqual(runs.held_errors([log], "high"), [0.2, -0.2, 0.4, -0.4])
        self.assertEqual(runs.held_errors([log], "low"), [-0.01, 0.03, -0.05, 0.07])

    def test_spread(self):
        # 0.2, -0.2, 0.4, -0.4: mean 0, sum of squares 0.4 over 3
        errors = runs.held_errors([os.path.join(CASES, "records_output_copy.log")], "high")
        self.assertAlmostEqual(runs.spread(errors), (0.4 / 3) ** 0.5, places=9)
        self.assertAlmostEqual(runs.spread(list(reversed(errors))), (0.4 / 3) ** 0.5, places=9)
        self.assertAlmostEqual(runs.spread([1.0, 3.0]), 2 ** 0.5, places=9)
        with self.assertRaises(MeasureError):
            runs.spread([1.0])

    def test_stopped_held_run_fails(self):
        with self.assertRaises(MeasureError):
            runs.held_errors([os.path.join(CASES, "records_output_copy_stopped.log")], "high")

    def test_error_sweep_frames(self):
        frames = runs.model_bench.deck_frames(os.path.join(ROOT, "records", "error_sweep.sp"), 10)
        inputs = sorted(round(value, 6) for frame in frames for value in frame[1:5] if value > 0)
        self.assertEqual(inputs, [2.0 + 0.5 * step for step in range(37)])


if __name__ == "__main__":
    unittest.main()
