"""Tests of the trim_model bench's step check: the smallest period step for one added bit."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from trim_model import smallest_bit_step  # noqa: E402


def linear(unit=0.01):
    """Period 1 + unit*code: each bit adds its weight in units."""
    return {code: 1.0 + unit * code for code in range(64)}


class SmallestBitStep(unittest.TestCase):

    def test_known_answer(self):
        # the smallest relative step is bit 0 added to the longest code without it, 62
        step, code, bit = smallest_bit_step(linear())
        self.assertEqual((code, bit), (62, 0))
        self.assertAlmostEqual(step, (1.63 / 1.62 - 1) * 100, places=9)

    def test_sign(self):
        # a code whose added bit shortens the period gives a negative step, found where it is
        periods = linear()
        periods[45] = periods[44] * 0.99
        step, code, bit = smallest_bit_step(periods)
        self.assertEqual((code, bit), (44, 0))
        self.assertAlmostEqual(step, -1.0, places=9)

    def test_worst_in_both_orders(self):
        # two codes whose bit 0 shortens the period, by 0.5% and by 2%: the 2% one is picked,
        # whichever of the two codes is the larger
        for mild, worst in ((10, 50), (50, 10)):
            periods = linear()
            periods[mild] = periods[mild + 1] / 0.995
            periods[worst] = periods[worst + 1] / 0.98
            step, code, bit = smallest_bit_step(periods)
            self.assertEqual((code, bit), (worst, 0))
            self.assertAlmostEqual(step, -2.0, places=9)

    def test_missing_code(self):
        periods = linear()
        del periods[33]
        with self.assertRaises(ValueError):
            smallest_bit_step(periods)

    def test_extra_code(self):
        periods = linear()
        periods[64] = 2.0
        with self.assertRaises(ValueError):
            smallest_bit_step(periods)


if __name__ == "__main__":
    unittest.main()
