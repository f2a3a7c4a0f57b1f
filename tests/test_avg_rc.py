"""The amplifier benches' copy of R1 and C1 (benches/avg_rc.inc) holds the core's own devices."""

import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def devices(path, ground):
    """R1 and C1 instance lines, with the substrate node named alike."""
    with open(os.path.join(ROOT, path)) as stream:
        lines = [line.split() for line in stream if line.startswith(("xr1_", "xc1_"))]
    return [" ".join(ground if word == "vssa" else word for word in line) for line in lines]


class AvgRcTest(unittest.TestCase):
    def test_same_devices_as_core(self):
        core = devices("spice/ft_osc_core.spice", "sub")
        bench = devices("benches/avg_rc.inc", "sub")
        self.assertGreater(len(core), 0, "no R1 or C1 lines in spice/ft_osc_core.spice")
        self.assertEqual(core, bench)


if __name__ == "__main__":
    unittest.main()
