import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def exponential(tau, start, before, after, stop=1e-6, step=1e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [before if t < start else after + (before - after) * math.exp(-(t - start) / tau)
              for t in times]
    return times, values


class Reads(unittest.TestCase):

    def test_value_between_points(self):
        self.assertAlmostEqual(measure.value_at([0, 1, 2], [0, 10, 30], 1.5), 20.0)

    def test_read_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            measure.value_at([0, 1, 2], [0, 10, 30], 2.5)

    def test_crossing_edges(self):
        x = [0, 1, 2, 3, 4]
        y = [0, 1, 0, 1, 0]
        self.assertAlmostEqual(measure.crossing(x, y, 0.5, rising=True), 0.5)
        self.assertAlmostEqual(measure.crossing(x, y, 0.5, rising=False), 1.5)
        self.assertAlmostEqual(measure.crossing(x, y, 0.5, start=2, rising=True), 2.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossing([0, 1, 2], [0, 0.2, 0.4], 0.5)


class Settling(unittest.TestCase):

    def test_rising_step(self):
        times, values = exponential(20e-9, 100e-9, 2.0, 20.0)
        self.assertAlmostEqual(measure.settling_tau(times, values, 100e-9, 600e-9) * 1e9, 20.0, delta=0.5)

    def test_falling_step(self):
        times, values = exponential(40e-9, 100e-9, 20.0, 2.0)
        self.assertAlmostEqual(measure.settling_tau(times, values, 100e-9, 900e-9) * 1e9, 40.0, delta=0.5)

    def test_no_step_fails(self):
        times = [index * 1e-9 for index in range(1000)]
        with self.assertRaises(MeasureError):
            measure.settling_tau(times, [5.0] * 1000, 100e-9, 900e-9)

    def test_stopped_run_fails(self):
        times, values = exponential(20e-9, 100e-9, 2.0, 20.0, stop=300e-9)
        with self.assertRaises(MeasureError):
            measure.settling_tau(times, values, 100e-9, 600e-9)


class Settled(unittest.TestCase):

    def test_settled_step_reads_its_value(self):
        times, values = exponential(20e-9, 100e-9, 0.0, 0.55)
        self.assertAlmostEqual(measure.settled_value(times, values, 900e-9, 500e-9, 0.01), 0.55, places=6)

    def test_rising_step_not_settled_fails(self):
        times, values = exponential(200e-9, 100e-9, 0.0, 0.55)
        with self.assertRaises(MeasureError):
            measure.settled_value(times, values, 300e-9, 200e-9, 0.01)

    def test_falling_tail_not_settled_fails(self):
        times, values = exponential(200e-9, 100e-9, 0.55, 0.0)
        with self.assertRaises(MeasureError):
            measure.settled_value(times, values, 900e-9, 500e-9, 0.01)

    def test_read_outside_run_fails(self):
        times, values = exponential(20e-9, 100e-9, 0.0, 0.55, stop=400e-9)
        with self.assertRaises(MeasureError):
            measure.settled_value(times, values, 900e-9, 500e-9, 0.01)


class Fits(unittest.TestCase):

    def test_line(self):
        gain, offset = measure.line_through((2.0, 2.1), (20.0, 19.2))
        self.assertAlmostEqual(gain, 0.95)
        self.assertAlmostEqual(offset, 0.2)

    def test_line_either_order(self):
        for first, second in zip(measure.line_through((2.0, 2.1), (20.0, 19.2)),
                                 measure.line_through((20.0, 19.2), (2.0, 2.1))):
            self.assertAlmostEqual(first, second)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(measure.worst_error([(1.0, 1.1), (5.0, 5.4)]), 0.4)
        self.assertAlmostEqual(measure.worst_error([(5.0, 5.4), (1.0, 1.1)]), 0.4)
        self.assertAlmostEqual(measure.worst_error([(5.4, 5.0), (1.0, 1.1)]), 0.4)

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(MeasureError):
            measure.worst_error([])


class Tables(unittest.TestCase):

    def test_known_table(self):
        table = measure.read_table(os.path.join(CASES, "model_table.txt"))
        self.assertEqual(table["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(table["i(via)"], [1e-6, 2e-6, 3e-6])

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(CASES, "model_table_garbled.txt"))

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(CASES, "no_such_table.txt"))


class Frames(unittest.TestCase):

    def test_accuracy_deck(self):
        frames = model_bench.deck_frames(os.path.join(ROOT, "benches", "accuracy.sp"), 5)
        self.assertEqual([frame[0] for frame in frames], [4, 4, 4, 4, 4])
        self.assertEqual([round(value, 6) for value in frames[1][1:5]], [15.0, 7.0, 20.0, 3.0])
        self.assertEqual(frames[0][5:], [5.0, 2.0])

    def test_channel_deck_ranks(self):
        frames = model_bench.deck_frames(os.path.join(ROOT, "benches", "channel.sp"), 6)
        self.assertEqual([frame[0] for frame in frames], [4, 4, 2, 4, 1, 3])

    def test_expected_ranks(self):
        self.assertEqual(model_bench.expected_ranks([3, 2.0, 19.0, 0.0, 14.0, 5, 2]), [19.0, 14.0, 2.0])
        self.assertEqual(model_bench.expected_ranks([4, 0.0, 0.0, 5.0, 0.0, 5, 2]), [5.0])

    def test_sweep_covers_every_level_in_every_column(self):
        frames = model_bench.sweep_frames()
        for column in range(4):
            levels = sorted(frame[1 + column] for frame in frames)
            self.assertEqual(levels, [2.0 + 0.5 * step for step in range(37)])
        for frame in frames:
            self.assertEqual(len(set(frame[1:5])), 4)


class Decks(unittest.TestCase):

    def test_sequencer_runs_from_the_run_folder(self):
        lines = model_bench.inline(os.path.join(ROOT, "benches", "fixtures", "sequencer.sp"), set())
        text = "".join(lines)
        self.assertIn('sim_args=["./ermine_seq"]', text)
        self.assertNotIn("$ROOT", text)

    def test_listed_cells_left_out(self):
        lines = model_bench.inline(os.path.join(ROOT, "benches", "fixtures", "testbed.sp"), {"ermine_channel.spice"})
        self.assertFalse(any(line.startswith(".subckt ermine_channel") for line in lines))
        self.assertTrue(any(line.startswith(".subckt column") for line in lines))


class Transistors(unittest.TestCase):

    def test_echo_lines(self):
        text = ('"frame 0 codes 0 2 3 1 valid 1 1 1 1 out_ua 10.5 10 9.5 9.0"\n'
                'frame 1 out_ua 20.1 15 7 3.2\n')
        outputs, codes = model_bench.transistor_frames(text)
        self.assertEqual(outputs[0], [10.5, 10.0, 9.5, 9.0])
        self.assertEqual(outputs[1], [20.1, 15.0, 7.0, 3.2])
        self.assertEqual(codes[0], ([0, 2, 3, 1], [1, 1, 1, 1]))


if __name__ == "__main__":
    unittest.main()
