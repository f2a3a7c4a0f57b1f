import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import periods  # noqa: E402


def square(periods_s, start=0.0, high=1.8, edge=1e-9, points=20):
    """A clock whose successive periods are given; it rises at the start of each."""
    times, values, now = [0.0], [0.0], start
    for period in periods_s:
        for share in (0.0, 0.5):
            begin = now + share * period
            level = high if share == 0.0 else 0.0
            times += [begin, begin + edge]
            values += [high - level, level]
        now += period
    return times, values


def write(times, values):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    with handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.15e}  {value:.6e}\n")
    return handle.name


class SettleTime(unittest.TestCase):
    def test_known_settling(self):
        # ten periods 5% long, then forty at 8 us: settled at the end of the tenth
        wave = [8.4e-6] * 10 + [8e-6] * 40
        times, values = square(wave, start=5e-6)
        edges = periods.rising_edges(times, values, 0.9)
        settle, settled, count = periods.settle_time(edges, 5e-6)
        self.assertAlmostEqual(settle, 84e-6, delta=5e-9)
        self.assertAlmostEqual(settled, 8e-6, delta=1e-10)
        self.assertEqual(count, 49)

    def test_twice_as_long_is_caught(self):
        wave = [8.4e-6] * 20 + [8e-6] * 40
        times, values = square(wave, start=5e-6)
        settle, _, _ = periods.settle_time(periods.rising_edges(times, values, 0.9), 5e-6)
        self.assertAlmostEqual(settle, 168e-6, delta=5e-9)

    def test_short_periods_count_too(self):
        # a fast start (periods 3% short) settles exactly as a slow one
        wave = [7.76e-6] * 10 + [8e-6] * 40
        times, values = square(wave, start=0.0)
        settle, _, _ = periods.settle_time(periods.rising_edges(times, values, 0.9), 0.0)
        self.assertAlmostEqual(settle, 77.6e-6, delta=5e-9)

    def test_within_tolerance_from_the_start(self):
        times, values = square([8e-6] * 40, start=0.0)
        settle, _, _ = periods.settle_time(periods.rising_edges(times, values, 0.9), 0.0)
        self.assertAlmostEqual(settle, 8e-6, delta=5e-9)

    def test_rising_edges_only(self):
        times, values = square([8e-6] * 3)
        edges = periods.rising_edges(times, values, 0.9)
        self.assertEqual(len(edges), 3)
        self.assertAlmostEqual(edges[1] - edges[0], 8e-6, delta=1e-12)

    def test_too_few_periods_fail(self):
        times, values = square([8e-6] * 20)
        with self.assertRaises(ValueError):
            periods.settle_time(periods.rising_edges(times, values, 0.9), 0.0)

    def test_unsettled_fails(self):
        wave = [8e-6 * (1 + 0.002 * n) for n in range(40)]
        times, values = square(wave)
        with self.assertRaises(ValueError):
            periods.settle_time(periods.rising_edges(times, values, 0.9), 0.0)


class Files(unittest.TestCase):
    def test_round_trip_through_main(self):
        path = write(*square([8e-6] * 40))
        try:
            self.assertEqual(periods.main([path, "--start", "0", "--level", "0.9"]), 0)
        finally:
            os.unlink(path)

    def test_missing_file_fails(self):
        self.assertEqual(periods.main(["/nonexistent/clk.txt", "--start", "0", "--level", "0.9"]), 1)

    def test_garbled_line_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        with handle:
            handle.write(" 0.0 0.0\n 1e-9 abc\n")
        try:
            with self.assertRaises(ValueError):
                periods.read_wave(handle.name)
        finally:
            os.unlink(handle.name)

    def test_empty_file_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.close()
        try:
            with self.assertRaises(ValueError):
                periods.read_wave(handle.name)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
