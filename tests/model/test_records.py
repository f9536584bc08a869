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

    def test_error_sweep_frames(self):
        frames = runs.model_bench.deck_frames(os.path.join(ROOT, "records", "error_sweep.sp"), 10)
        inputs = sorted(round(value, 6) for frame in frames for value in frame[1:5] if value > 0)
        self.assertEqual(inputs, [2.0 + 0.5 * step for step in range(37)])


if __name__ == "__main__":
    unittest.main()
