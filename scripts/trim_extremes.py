#!/usr/bin/env python3
"""Settled oscillator-core periods at the two extremes of the trim range, and the period's
sensitivity to each material, from plain ngspice runs of the oscillator core: the drawn core as
extracted (--core extracted, the default) or its schematic."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the interpolated clk edges of the wake-up bench's script, shared so that both read a clock alike
sys.path.insert(0, os.path.join(ROOT, "benches"))
from periods import rising_edges  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
CELLS = ["ft_bias", "ft_vref_div", "ft_vaf_amp", "ft_comparator", "ft_halfcell", "ft_osc_switch"]
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# kit values that the runs move (parameters_res_*.spice, parameters_cap_*.spice)
BODY_SHEET = 325.0
HEAD = {"nom": 1.0, "high": 1.125, "low": 0.875}
GENERIC_SHEET = {"nom": 48.2, "high": 55.6, "low": 42.1}
MIM_AREA = {"nom": 2e-15, "high": 2.23e-15, "low": 1.78e-15}

# settling: two successive means of WINDOW periods within TOLERANCE, counted from the preset release
WINDOW = 16
TOLERANCE = 2e-4
PRESET_CYCLES = 8
RUN_CYCLES = 104
INTERVAL_CYCLES = 2 ** 14 + 3
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"

# frame-limit window of the specification, the margin asked of each extreme, the trim target
LIMIT_LOW = 8.0
LIMIT_HIGH = 9.0
MARGIN = 0.02
TARGET = 8.6

# drift allowed by the specification's rows, used where a measured drift is larger
ROW_SUPPLY = 0.01
ROW_TEMP = 0.025


@dataclasses.dataclass
class Point:
    """One core run: transistor corner, res and cap files, and the factors applied to them."""

    name: str
    process: str = "tt"
    res: str = "nom"
    cap: str = "nom"
    body: float | None = None
    heads: float = 1.0
    generic: float = 1.0
    mim: float = 1.0
    polycd: float | None = None
    code: int = 32
    vdd: float = 1.8
    temp: float = 27

    def describe(self):
        words = [f"{self.process} transistors"]
        if self.polycd is not None:
            words.append(f"poly CD {self.polycd * 1e9:+.1f} nm")
        sheet = BODY_SHEET * (self.body if self.body is not None else 1.0)
        words.append(f"res_high_po body {sheet:.0f} Ohm/sq" if self.body is not None or self.res == "nom"
                     else f"res_high_po body of res {self.res}")
        words.append(f"heads {HEAD[self.res] * self.heads:.3f}")
        words.append(f"res_generic_po {GENERIC_SHEET[self.res] * self.generic:.1f} Ohm/sq")
        words.append(f"MIM {MIM_AREA[self.cap] * self.mim * 1e15:.3f} fF/um2 (cap {self.cap})")
        return ", ".join(words)


def replace_param(text, name, value):
    pattern = re.compile(r"^\.param\s+" + re.escape(name) + r"\s*=.*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"parameter {name} is not defined exactly once")
    return pattern.sub(f".param {name} = {value!r}", text)


def read(path):
    with open(path) as stream:
        return stream.read()


def write(path, text):
    with open(path, "w") as stream:
        stream.write(text)


def write_header(folder, point):
    """The kit's continuous models with copies of the corner's parameter files, changed as the
    point asks. A .param after the library does not move these, so the files themselves are copied."""
    continuous = os.path.join(COMBINED, "continuous")
    fet = read(os.path.join(continuous, f"parameters_fet_{point.process}.spice"))
    if point.polycd is not None:
        fet = replace_param(fet, "sw_polycd", point.polycd)
    res = read(os.path.join(continuous, f"parameters_res_{point.res}.spice"))
    if point.body is not None:
        res = replace_param(res, "sw_sky130_fd_pr__res_high_po_rs", BODY_SHEET * point.body)
    res = replace_param(res, "sw_poly_head_res", HEAD[point.res] * point.heads)
    res = replace_param(res, "sw_rp1", GENERIC_SHEET[point.res] * point.generic)
    cap = read(os.path.join(continuous, f"parameters_cap_{point.cap}.spice"))
    cap = replace_param(cap, "sw_cap_mim_ca", MIM_AREA[point.cap] * point.mim)
    write(os.path.join(folder, "fet.spice"), fet)
    write(os.path.join(folder, "res.spice"), res)
    write(os.path.join(folder, "cap.spice"), cap)

    lines = [f"* {point.describe()}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             ".include fet.spice", ".include res.spice", ".include cap.spice"]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {continuous}/models_{name}.spice")
    rescap = f"res_{RESCAP[point.res]}__cap_{RESCAP[point.cap]}"
    lines += [f".include {COMBINED}/corners/{point.process}.spice",
              f".include {COMBINED}/corners/{point.process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice"]
    write(os.path.join(folder, "header.spice"), "\n".join(lines) + "\n")


def write_cells(path, core):
    """Leaf netlists and the core in one file; every leaf must have been netlisted. core is
    "schematic" (spice/ft_osc_core.spice) or "extracted" (build/extracted/ft_osc_core.spice, which
    `signoff extract signoff/ft_osc_core.toml` writes from the drawn core)."""
    text = []
    for cell in CELLS:
        source = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        body = read(source)
        if not re.search(rf"^\.subckt {cell}\s", body, re.M) or ".ends" not in body:
            raise ValueError(f"{source}: netlist missing or cut off (run make netlist)")
        text.append(body)
    if core == "extracted":
        source = os.path.join(ROOT, "build", "extracted", "ft_osc_core.spice")
        body = read(source)
        if not re.search(r"^\.subckt ft_osc_core\s", body, re.M) or ".ends" not in body:
            raise ValueError(f"{source}: extracted core missing or cut off (run make layout, then signoff extract)")
        text.append(body)
    else:
        text.append(read(os.path.join(ROOT, "spice", "ft_osc_core.spice")))
    write(path, "\n".join(text))


def trim_units(code):
    """MIM units on one half-cell's node at a code, counted in its netlist."""
    netlist = read(os.path.join(ROOT, "build", "xschem", "ft_halfcell.spice"))
    fixed = len(re.findall(r"^XXCF\[", netlist, re.M))
    if fixed == 0:
        raise ValueError("no fixed MIM units found in ft_halfcell")
    return fixed + code


def period_guess(point, nominal_32):
    """First guess of the period, for the run length only: scales with units, body and MIM."""
    body = point.body if point.body is not None else 1.0
    return nominal_32 * trim_units(point.code) / trim_units(32) * body * point.mim \
        * MIM_AREA[point.cap] / MIM_AREA["nom"]


def write_deck(folder, point, guess):
    """Core deck from the preset state: enable at 1 us, preset released after PRESET_CYCLES guessed
    periods, RUN_CYCLES more guessed periods."""
    release = 1e-6 + PRESET_CYCLES * guess
    stop = release + RUN_CYCLES * guess
    codes = []
    for bit in range(6):
        if point.code >> bit & 1:
            codes.append(f"bt{bit} t{bit} 0 v = v(vdda)")
        else:
            codes.append(f"vt{bit} t{bit} 0 0")
    lines = [f"* trim range core run {point.name}: code {point.code}, {point.vdd} V, {point.temp} C",
             ".include header.spice",
             ".include ../cells.spice",
             ".option reltol=1e-4 method=gear",
             f".temp {point.temp}",
             f"vsup vdda 0 {point.vdd}",
             "vss vssa 0 0",
             f".include {ROOT}/benches/bias_source.inc",
             "ben en_src 0 v = v(vdda)*pwl(time, 0, 0, 1u, 0, 1.005u, 1, 1, 1)",
             "ren en_src en_a 2k",
             f"bpr pr_src 0 v = v(vdda)*pwl(time, 0, 1, {release:.6g}, 1, {release + 5e-9:.6g}, 0, 1, 0)",
             "rpr pr_src preset 2k"] + codes + [
             "xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core",
             "cw_clk clk 0 3f",
             ".save v(clk) v(xcore.vc)",
             f".tran 50n {stop:.6g}",
             ".control",
             "set num_threads=1",
             "run",
             "wrdata clk.txt v(clk) v(xcore.vc)",
             ".endc",
             ".end"]
    write(os.path.join(folder, "run.sp"), "\n".join(lines) + "\n")
    return release


def read_wave(path):
    """Columns of ngspice's wrdata for two vectors: time, clk, time, vc."""
    times, clk, vc = [], [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise ValueError(f"{path}:{number}: expected four columns, got {line.strip()!r}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: not finite")
            if times and values[0] < times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            clk.append(values[1])
            vc.append(values[3])
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, clk, vc


def settled_period(edges, release, window=WINDOW, tolerance=TOLERANCE):
    """Mean period of the first window after release whose mean agrees with the window before it
    within tolerance; returns (period, start and end of that window, window means)."""
    after = [edge for edge in edges if edge > release]
    means = []
    for start in range(0, len(after) - window, window):
        means.append((after[start + window] - after[start]) / window)
        if len(means) >= 2 and abs(means[-1] / means[-2] - 1) <= tolerance:
            return means[-1], after[start], after[start + window], means
    shown = ", ".join(f"{mean * 1e6:.5f}" for mean in means) or "none"
    raise ValueError(f"not settled: {len(after)} edges after the release, window means {shown} us")


def average(times, values, start, end):
    """Time average of a sampled waveform from start to end, trapezoidal."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    if end <= start:
        raise ValueError("empty averaging window")
    return total / (end - start)


def run_point(folder, point, nominal_32):
    """One settled core run; returns its period (s) and settled vc as a fraction of vdda."""
    os.makedirs(folder, exist_ok=True)
    write_header(folder, point)
    write(os.path.join(folder, ".spiceinit"), SPICEINIT)
    guess = period_guess(point, nominal_32)
    for attempt in range(2):
        release = write_deck(folder, point, guess)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=folder)
        if result.returncode != 0:
            raise RuntimeError(f"{point.name}: ngspice exited {result.returncode} (see {folder}/run.log)")
        log_text = read(os.path.join(folder, "run.log"))
        if re.search(r"^\s*Error", log_text, re.M | re.I):
            raise RuntimeError(f"{point.name}: ngspice reported an error (see {folder}/run.log)")
        times, clk, vc = read_wave(os.path.join(folder, "clk.txt"))
        edges = rising_edges(times, clk, point.vdd / 2)
        after = [edge for edge in edges if edge > release]
        # a guess more than 10% short leaves too few cycles: once more from the measured period
        if attempt == 0 and len(after) < RUN_CYCLES * 0.9 and len(after) > 2:
            guess = (after[-1] - after[0]) / (len(after) - 1) * 1.02
            continue
        period, start, end, means = settled_period(edges, release)
        return period, average(times, vc, start, end) / point.vdd, len(means)
    raise RuntimeError(f"{point.name}: no settled run")


def frame_rate(period):
    return 1.0 / (period * INTERVAL_CYCLES)


def run_all(points, out, jobs, nominal_32, core):
    # one copy of the netlists for every run, taken before the first starts
    os.makedirs(out, exist_ok=True)
    write_cells(os.path.join(out, "cells.spice"), core)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, os.path.join(out, point.name), point, nominal_32): point
                   for point in points}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            period, vc, windows = future.result()
            results[point.name] = (period, vc, windows)
            print(f"{point.name}: period {period * 1e6:.5f} us, {frame_rate(period):.4f} Hz, "
                  f"vc {vc:.4f} vdda, settled in window {windows}", flush=True)
    return results


# sensitivity runs: tt, 27 C, 1.8 V, code 32, one material moved by 5% at a time, against tt_code32
SENSITIVITY = [
    ("body_up", {"body": 1.05}, "res_high_po body sheet x1.05"),
    ("heads_up", {"heads": 1.05}, "res_high_po heads x1.05"),
    ("generic_up", {"generic": 1.05}, "res_generic_po sheet x1.05"),
    ("mim_up", {"mim": 1.05}, "MIM area capacitance x1.05"),
    ("fet_ss", {"process": "ss", "polycd": 0.0}, "ss transistors, poly CD held at 0"),
    ("fet_ff", {"process": "ff", "polycd": 0.0}, "ff transistors, poly CD held at 0"),
    ("polycd_up", {"polycd": 5.5e-9}, "poly CD +5.5 nm (the ss corner's), tt transistors"),
]


def sensitivity_points():
    return [Point(name, **changes) for name, changes, _ in SENSITIVITY]


def extreme_points():
    """Slow extreme: bodies at 1.2 of nominal sheet, MIM high, heads and res_generic_po of the ff
    corner (res low), ff transistors, code 0. Fast extreme: bodies at 0.8, MIM low, heads and
    res_generic_po of the ss corner (res high), ss transistors, code 63."""
    slow = dict(process="ff", res="low", cap="high", body=1.2)
    fast = dict(process="ss", res="high", cap="low", body=0.8)
    points = [Point("slow_code0", code=0, **slow), Point("slow_code1", code=1, **slow),
              Point("fast_code63", code=63, **fast), Point("fast_code62", code=62, **fast)]
    for name, corner, code in [("slow", slow, 0), ("fast", fast, 63)]:
        points += [Point(f"{name}_1v7", code=code, vdd=1.7, **corner),
                   Point(f"{name}_1v9", code=code, vdd=1.9, **corner),
                   Point(f"{name}_m40c", code=code, temp=-40, **corner),
                   Point(f"{name}_100c", code=code, temp=100, **corner)]
    points += [Point("tt_code0", code=0), Point("tt_code32", code=32), Point("tt_code63", code=63),
               Point("tt_m40c", code=32, temp=-40), Point("tt_100c", code=32, temp=100)]
    return points


def drift(results, name, hot_or_high, cold_or_low):
    base = results[name][0]
    return [results[hot_or_high][0] / base - 1, results[cold_or_low][0] / base - 1]


def margins(results):
    """Frame limit of each extreme after its worst drift and one trim step, and its margin."""
    rows = []
    for side, base, step_name in [("slow", "slow_code0", "slow_code1"), ("fast", "fast_code63", "fast_code62")]:
        supply = drift(results, base, f"{side}_1v9", f"{side}_1v7")
        temp = drift(results, base, f"{side}_100c", f"{side}_m40c")
        step = abs(results[step_name][0] / results[base][0] - 1)
        rate = frame_rate(results[base][0])
        if side == "slow":
            # slowest case: the longest period that supply and temperature give, one step slower
            measured = max(0.0, *supply) + max(0.0, *temp)
            rows_drift = ROW_SUPPLY + ROW_TEMP
            worst = rate / (1 + measured) / (1 + step)
            worst_rows = rate / (1 + rows_drift) / (1 + step)
            margin, margin_rows = worst / LIMIT_LOW - 1, worst_rows / LIMIT_LOW - 1
        else:
            measured = max(0.0, -min(supply)) + max(0.0, -min(temp))
            rows_drift = ROW_SUPPLY + ROW_TEMP
            worst = rate / (1 - measured) * (1 + step)
            worst_rows = rate / (1 - rows_drift) * (1 + step)
            margin, margin_rows = 1 - worst / LIMIT_HIGH, 1 - worst_rows / LIMIT_HIGH
        rows.append(dict(side=side, rate=rate, supply=supply, temp=temp, step=step, measured=measured,
                         worst=worst, margin=margin, worst_rows=worst_rows, margin_rows=margin_rows))
    return rows


def write_report(path, points, results, table, command, core, commit):
    names = {point.name: point for point in points}
    base = results["tt_code32"][0]
    zero = results["tt_code0"][0]
    per_unit = (base - zero) / 32
    target = 1.0 / (TARGET * INTERVAL_CYCLES)
    nominal_code = (target - zero) / per_unit
    cold = results["tt_m40c"][0] / base - 1
    hot = results["tt_100c"][0] / base - 1
    met = all(row["margin"] >= MARGIN for row in table)

    lines = ["# Trim range at its extremes", "",
             f"Generated by scripts/trim_extremes.py (`{command}`). Every figure below comes from the runs "
             f"listed at the end, made on commit {commit}.", "",
             ("Each run is the drawn oscillator core as extracted by Magic (build/extracted/ft_osc_core.spice, "
              "capacitance only), " if core == "extracted" else
              "Each run is the oscillator core from its schematics (build/xschem and spice/ft_osc_core.spice), ") +
             "started from the preset state, with the preset released after about eight cycles. A period is "
             f"the mean of {WINDOW} periods once it agrees with the mean of the {WINDOW} before it within "
             f"{TOLERANCE * 100:.2f}%; a run that does not settle so stops the script. The frame limit is "
             "1/((2^14 + 3) x period). Material factors are applied to copies of the corner's parameter "
             "files, because a .param after the library does not move them. A transistor corner also moves "
             "every poly width through its poly CD.", "",
             "## Extremes", "",
             "The slow extreme has the res_high_po body sheet at 1.2 of the kit's nominal, MIM high, the heads "
             "and res_generic_po of the ff corner's res low file, and ff transistors, at code 0. The fast "
             "extreme has the body sheet at 0.8, MIM low, heads and res_generic_po of the res high file, and "
             "ss transistors, at code 63. The slow extreme is judged at its slowest: its code-0 limit lowered "
             "by its supply and temperature drift and by one trim step (code 0 to 1). The fast extreme is "
             "judged at its fastest: its code-63 limit raised by its drift and one step (code 62 to 63). Each "
             f"must stay {MARGIN * 100:.0f}% inside {LIMIT_LOW} to {LIMIT_HIGH} Hz. The last two columns use "
             "the specification's row limits (1% supply, 2.5% temperature) in place of the drift measured "
             "at the extreme.", "",
             "| extreme | limit (Hz) | supply drift 1.9 / 1.7 V (%) | temp drift 100 / -40 C (%) | step (%) | "
             "worst (Hz) | margin (%) | worst, row limits (Hz) | margin (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['side']} | {row['rate']:.3f} | {row['supply'][0] * 100:+.2f} / "
                     f"{row['supply'][1] * 100:+.2f} | {row['temp'][0] * 100:+.2f} / {row['temp'][1] * 100:+.2f} | "
                     f"{row['step'] * 100:.2f} | {row['worst']:.3f} | {row['margin'] * 100:+.2f} | "
                     f"{row['worst_rows']:.3f} | {row['margin_rows'] * 100:+.2f} |")
    lines += ["", f"With the drift measured at each extreme, both extremes are "
              f"{'inside' if met else 'NOT inside'} the window with {MARGIN * 100:.0f}% margin; with the row "
              f"limits, the margins are {table[0]['margin_rows'] * 100:+.2f}% (slow) and "
              f"{table[1]['margin_rows'] * 100:+.2f}% (fast).", "",
              "## Typical part", "",
              f"At tt, 27 C and 1.8 V the period is {zero * 1e6:.4f} us at code 0 and {base * 1e6:.4f} us at "
              f"code 32 ({per_unit * 1e9:.1f} ns a code), and {results['tt_code63'][0] * 1e6:.4f} us at code 63, "
              f"a span of {results['tt_code63'][0] / zero:.3f}. The trim target of {TARGET} Hz falls near code "
              f"{nominal_code:.1f}. The settled vc at code 32 is {results['tt_code32'][1]:.4f} vdda. The "
              f"period at code 32 moves {cold * 100:+.2f}% at -40 C and {hot * 100:+.2f}% at 100 C.", "",
              "## Sensitivity", "",
              "Each run moves one material from tt_code32 (tt, 27 C, 1.8 V, code 32). The exponent is "
              "ln(period ratio)/ln(1.05), so a material with exponent e moves the period as its value to the "
              "power e.", "",
              "| run | change | period (us) | period change (%) | exponent |", "|---|---|---|---|---|"]
    for name, _, about in SENSITIVITY:
        if name not in results:
            continue
        period = results[name][0]
        exponent = ""
        if name.endswith("_up") and name != "polycd_up":
            exponent = f"{math.log(period / base) / math.log(1.05):+.3f}"
        lines.append(f"| {name} | {about} | {period * 1e6:.4f} | {(period / base - 1) * 100:+.3f} | {exponent} |")
    lines += ["", "## Runs", "",
              "| run | conditions | code | supply (V) | temp (C) | period (us) | frame limit (Hz) | settled vc (vdda) |",
              "|---|---|---|---|---|---|---|---|"]
    for point in points:
        period, vc, windows = results[point.name]
        lines.append(f"| {point.name} | {point.describe()} | {point.code} | {point.vdd} | {point.temp} | "
                     f"{period * 1e6:.4f} | {frame_rate(period):.3f} | {vc:.4f} |")
    write(path, "\n".join(lines) + "\n")
    return met


def self_test():
    """Known answers for the waveform arithmetic."""
    period = 8e-6
    times = [index * 1e-7 for index in range(8000)]
    clk = [1.8 if index % 80 < 40 else 0.0 for index in range(8000)]
    edges = rising_edges(times, clk, 0.9)
    found, start, end, means = settled_period(edges, 5e-6)
    assert abs(found / period - 1) < 1e-6, found
    assert not abs(found / (2 * period) - 1) < 0.1
    falling = rising_edges(times, [1.8 - value for value in clk], 0.9)
    assert abs(falling[0] - edges[0]) > period / 4, "falling edges taken for rising ones"
    drifting = [period * index * (1 + 0.0005 * index) for index in range(120)]
    try:
        settled_period(drifting, 0)
        raise AssertionError("an unsettled clock passed")
    except ValueError:
        pass
    assert abs(average([0, 1, 2], [0, 2, 2], 0, 2) - 1.5) < 1e-12
    assert abs(average([0, 1, 2], [2, 2, 0], 0, 2) - 1.5) < 1e-12
    slow = {"slow_code0": (9e-6, 0, 0), "slow_code1": (9.1e-6, 0, 0), "slow_1v9": (9e-6, 0, 0),
            "slow_1v7": (9.09e-6, 0, 0), "slow_100c": (9.18e-6, 0, 0), "slow_m40c": (8.9e-6, 0, 0)}
    fast = {name.replace("slow", "fast").replace("code0", "code63").replace("code1", "code62"): value
            for name, value in slow.items()}
    table = margins({**slow, **fast})
    assert abs(table[0]["measured"] - 0.03) < 1e-9, table[0]["measured"]
    assert abs(table[1]["measured"] - 0.0111111) < 1e-6, table[1]["measured"]
    assert table[0]["worst"] < table[0]["rate"] and table[1]["worst"] > table[1]["rate"]
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"trim_extremes_test_{os.getpid()}.txt")
    for text in ["0 1 2\n", "0 1 0 x\n", ""]:
        write(path, text)
        try:
            read_wave(path)
            raise AssertionError(f"garbled input {text!r} was read")
        except ValueError:
            pass
    os.remove(path)
    print("self-test passed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "trim_extremes"), help="run folder")
    parser.add_argument("--report", default=os.path.join(ROOT, "doc", "trim_extremes.md"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--nominal", type=float, default=8.5e-6, help="guessed period at tt, code 32 (s)")
    parser.add_argument("--only", help="comma-separated run names, for a partial check (no report)")
    parser.add_argument("--core", choices=["extracted", "schematic"], default="extracted",
                        help="the drawn core's extracted netlist, or the schematic")
    parser.add_argument("--commit", help="the commit the runs are made on, as the report names it")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args(argv)
    if args.self_test:
        self_test()
        return 0
    if not args.only and not args.commit:
        parser.error("--commit is needed: the report names the commit that its runs were made on")
    if args.jobs < 1 or args.jobs > (os.cpu_count() or 1):
        parser.error("--jobs is 1 to the number of cores")
    points = extreme_points() + sensitivity_points()
    if args.only:
        wanted = args.only.split(",")
        points = [point for point in points if point.name in wanted]
        if len(points) != len(wanted):
            parser.error("unknown run name in --only")
    results = run_all(points, args.out, args.jobs, args.nominal, args.core)
    if args.only:
        return 0
    table = margins(results)
    for row in table:
        print(f"{row['side']}: {row['rate']:.4f} Hz, worst {row['worst']:.4f} Hz, margin {row['margin'] * 100:+.2f}%, "
              f"with row limits {row['worst_rows']:.4f} Hz, {row['margin_rows'] * 100:+.2f}%")
    met = write_report(args.report, points, results, table, "make trim-extremes", args.core, args.commit)
    print(f"wrote {args.report}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
