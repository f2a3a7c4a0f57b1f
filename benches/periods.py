#!/usr/bin/env python3
"""Wake-up time of an oscillator from its clock waveform, as written by ngspice's wrdata."""

import argparse
import math
import sys


def read_wave(path):
    times, values = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: not finite: {line.strip()!r}")
            if times and time < times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, values


def rising_edges(times, values, level):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def settle_time(edges, start, window=16, tolerance=0.01):
    """Time from start to the end of the last full period outside tolerance of the mean of the last window periods."""
    periods = [later - earlier for earlier, later in zip(edges, edges[1:]) if earlier >= start]
    ends = [later for earlier, later in zip(edges, edges[1:]) if earlier >= start]
    if len(periods) < 2 * window:
        raise ValueError(f"only {len(periods)} full periods after the start; at least {2 * window} are needed")
    settled = sum(periods[-window:]) / window
    outside = [end for period, end in zip(periods, ends) if abs(period / settled - 1) > tolerance]
    last = outside[-1] if outside else ends[0]
    if outside and last >= ends[-window]:
        raise ValueError("the period is still outside its tolerance within the last periods")
    return last - start, settled, len(periods)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of the clock")
    parser.add_argument("--start", type=float, required=True, help="enable time, s")
    parser.add_argument("--level", type=float, required=True, help="threshold, V")
    arguments = parser.parse_args(argv)
    try:
        times, values = read_wave(arguments.wave)
        settle, settled, count = settle_time(rising_edges(times, values, arguments.level), arguments.start)
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settled_period_us = {settled * 1e6:.5f}")
    print(f"full_periods = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
