import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import power_blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

CHANNEL = """.subckt top a b vdd vss
xone a n vdd vss first
xtwo n b vss vdd second
.ends top
"""
PORTS = {"first": ["in", "out", "vdd", "vss"], "second": ["in", "out", "vss", "vdd"]}


class Average(unittest.TestCase):

    def test_ramp(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(power_blocks.average(time, values, 1.0, 3.0), 2.0)
        self.assertAlmostEqual(power_blocks.average(time, values, 0.5, 1.5), 1.0)

    def test_step_inside_window(self):
        time = [0.0, 1.0, 1.0, 4.0]
        values = [0.0, 0.0, 3.0, 3.0]
        self.assertAlmostEqual(power_blocks.average(time, values, 0.0, 4.0), 2.25)

    def test_window_past_run_fails(self):
        with self.assertRaises(MeasureError):
            power_blocks.average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 3.0)


class Meters(unittest.TestCase):

    def test_each_block_on_its_own_supply(self):
        text, blocks = power_blocks.metered_channel(CHANNEL, PORTS.__getitem__)
        self.assertEqual(blocks, [("xone", "first"), ("xtwo", "second")])
        self.assertIn("xone a n vdd_xone vss first", text)
        self.assertIn("xtwo n b vss vdd_xtwo second", text)
        self.assertIn("vmxone vdd vdd_xone 0", text)
        self.assertIn("vmxtwo vdd vdd_xtwo 0", text)

    def test_wrong_port_count_fails(self):
        with self.assertRaises(MeasureError):
            power_blocks.metered_channel(CHANNEL, {"first": ["in", "vdd"], "second": PORTS["second"]}.__getitem__)

    def test_supply_port_off_vdd_fails(self):
        with self.assertRaises(MeasureError):
            power_blocks.metered_channel(CHANNEL.replace("a n vdd vss", "a n vss vdd"), PORTS.__getitem__)


if __name__ == "__main__":
    unittest.main()
