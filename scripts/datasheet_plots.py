#!/usr/bin/env python3
"""The datasheet's main curves, drawn from the run folders of one sign-off run of
signoff/frame_timer.toml (the folder that `signoff run signoff/frame_timer.toml` leaves).

Usage: python3 scripts/datasheet_plots.py --run DIR --name "CI run of commit abc1234, 2026-12-25"
       python3 scripts/datasheet_plots.py --self-test

Needs matplotlib (python3 -m pip install matplotlib); the self-test does not. Each plot is a
PNG of 640 x 400 pixels in doc/plots/ (--out), captioned with the run's name and its sources:

  period_code.png   the model's settled period at every trim code at tt, with the drawn core's
                    periods at codes 0, 32 and 63. The model's curve is the SystemVerilog model
                    itself (model/ft_osc_model.sv) run in Icarus by scripts/model_curve_tb.sv with
                    the parameters that the trim_model bench fitted (spec/trim_model/tt/
                    ft_osc_model.params); the drawn core's periods are the bench's agreement lines
                    (command.log), and model/run.log's agree lines must equal the curve there.
  drift.png         period change at code 32 against supply and against temperature at each
                    corner, extracted core (spec/core_supply/CORNER/run.log, spec/core_temp/...;
                    the order of the points is the sweep of the deck as run, run.sp), with the
                    limits of rows supply_drift and temp_drift.
  wakeup.png        clk period after en at each corner against its settled period, with the 1%
                    band of the wake-up row (spec/wakeup/CORNER/clk.txt, read as
                    benches/periods.py reads it; its settle time must equal post.log's).
  frame_limit.png   the frame limit at each point of row 3's grid after trim, lowest and highest
                    over supply and temperature, and the code chosen, at each corner
                    (spec/trim_model/CORNER/model/run.log), with row frame_limit's window.

Corners and row limits come from signoff/frame_timer.limits.toml, the wake-up bench's start and
threshold from its post command in signoff/frame_timer.toml. Every source is read before any plot
is drawn: a missing file, a line of a known kind that does not parse, or a count that is not the
one expected stops the script with an error naming the file.
"""

import argparse
import inspect
import io
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the clock edges and the settle time of the wake-up bench's own script
sys.path.insert(0, os.path.join(ROOT, "benches"))
import periods  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "frame_timer.toml")
LIMITS = os.path.join(ROOT, "signoff", "frame_timer.limits.toml")
MODEL_SOURCES = [os.path.join(ROOT, "model", "ft_osc_model.sv"), os.path.join(ROOT, "scripts", "model_curve_tb.sv")]

AGREEMENT_CODES = [0, 32, 63]
CODES = 64
DIVIDER = 2 ** 14                 # clk cycles an interval (README: frame logic)
MIMS = ["low", "nom", "high"]     # the model's MIM index 0, 1, 2
GRID_FILMS = 3
LIMIT_POINTS = 15                 # supply and temperature points of each grid point
CURVE_TOLERANCE = 1e-4            # model/run.log's agree periods against the curve, relative
SETTLE_TOLERANCE_US = 1e-3        # the settle time against post.log's, us
# the wake-up row's band: the tolerance that periods.py's settle time uses
WAKEUP_BAND = inspect.signature(periods.settle_time).parameters["tolerance"].default

SIZE = (6.4, 4.0)                 # inches at DPI: 640 x 400 pixels
DPI = 100
PALETTE = 128                     # colours of each PNG
RATE_TICKS = [4, 5, 6, 7, 8, 9, 10, 12, 15, 20, 25]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}


class SourceError(Exception):
    """A source that is missing, or that does not read as its bench writes it."""


def need(path, what):
    if not os.path.isfile(path):
        raise SourceError(f"{path}: missing ({what})")


def read_text(path, what):
    need(path, what)
    with open(path) as stream:
        return stream.read()


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SourceError(f"{path}: not a number in line {line!r}") from None
    if not math.isfinite(value):
        raise SourceError(f"{path}: not finite in line {line!r}")
    return value


# ---------------------------------------------------------------- configuration

def read_corners(path=LIMITS):
    """{name: (process, vdd, temp)} of the specification's corners, in the file's order."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    corners = {corner["name"]: (corner["process"], float(corner["vdd"]), float(corner["temp"]))
               for corner in data.get("corner", [])}
    if "tt" not in corners or len(corners) < 2:
        raise SourceError(f"{path}: no tt corner and extremes")
    return corners


def read_row(name, path=LIMITS, bounds=("min", "max")):
    """The bounds of a specification row, in the order asked."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    rows = [row for row in data.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or any(bound not in rows[0] for bound in bounds):
        raise SourceError(f"{path}: row {name} with {' and '.join(bounds)} not found once")
    return tuple(float(rows[0][bound]) for bound in bounds)


def wakeup_post(path=CONFIG):
    """The wake-up bench's --start and --level, from its post command."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    benches = [bench for bench in data.get("bench", []) if bench.get("name") == "wakeup"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise SourceError(f"{path}: no wakeup bench with a post command")
    words = shlex.split(benches[0]["post"])
    found = {}
    for option in ["--start", "--level"]:
        if words.count(option) != 1 or words.index(option) + 1 >= len(words):
            raise SourceError(f"{path}: the wakeup post command has no single {option}")
        found[option] = number(words[words.index(option) + 1], path, benches[0]["post"])
    return found["--start"], found["--level"]


# ---------------------------------------------------------------- parsers

AGREEMENT = re.compile(r"^agreement at code (\d+): model (\S+) us, drawn core (\S+) us, (\S+)%\s*$")
CORNER = re.compile(r"^corner (\S+): (\S+) V, (\S+) C, film (\S+) of nominal .*, MIM (\w+);")


def parse_command_log(text, path):
    """trim_model's command.log: the corner's point (vdd, temp, film, mim index) and
    {code: (model_s, core_s, error_pct)} at codes 0, 32 and 63."""
    point, agreement = None, {}
    for line in text.splitlines():
        if line.startswith("corner "):
            match = CORNER.match(line)
            if not match or match.group(5) not in MIMS or point is not None:
                raise SourceError(f"{path}: unreadable or repeated corner line {line!r}")
            point = (number(match.group(2), path, line), number(match.group(3), path, line),
                     number(match.group(4), path, line), MIMS.index(match.group(5)))
        elif line.startswith("agreement at code"):
            match = AGREEMENT.match(line)
            if not match or int(match.group(1)) in agreement:
                raise SourceError(f"{path}: unreadable or repeated line {line!r}")
            agreement[int(match.group(1))] = (number(match.group(2), path, line) * 1e-6,
                                              number(match.group(3), path, line) * 1e-6,
                                              number(match.group(4), path, line))
    if point is None:
        raise SourceError(f"{path}: no corner line")
    if sorted(agreement) != AGREEMENT_CODES:
        raise SourceError(f"{path}: agreement lines at codes {sorted(agreement)}, not {AGREEMENT_CODES}")
    return point, agreement


def parse_model_log(text, path):
    """trim_model's model/run.log: agree {code: s}, grid {(film, mim): (code, tick_s)} and
    limits {(film, mim): {(vdd, temp): hz}}. Lines of other kinds (the simulator's) are left."""
    agree, grid, limits, done = {}, {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("agree", "grid", "limit", "done"):
            continue
        if words[0] == "done" and len(words) == 1:
            done = True
        elif words[0] == "agree" and len(words) == 3 and words[1].isdigit():
            agree[int(words[1])] = number(words[2], path, line)
        elif words[0] == "grid" and len(words) == 5 and words[2] in MIMS and words[3].isdigit():
            key = (number(words[1], path, line), words[2])
            if key in grid:
                raise SourceError(f"{path}: repeated grid point in {line!r}")
            grid[key] = (int(words[3]), number(words[4], path, line))
        elif words[0] == "limit" and len(words) == 6 and words[2] in MIMS:
            key = (number(words[1], path, line), words[2])
            at = (number(words[3], path, line), number(words[4], path, line))
            if at in limits.setdefault(key, {}):
                raise SourceError(f"{path}: repeated limit point in {line!r}")
            limits[key][at] = number(words[5], path, line)
        else:
            raise SourceError(f"{path}: unreadable line {line!r}")
    if not done:
        raise SourceError(f"{path}: the model's run did not finish (no done line)")
    if sorted(agree) != AGREEMENT_CODES:
        raise SourceError(f"{path}: agree lines at codes {sorted(agree)}, not {AGREEMENT_CODES}")
    points = GRID_FILMS * len(MIMS)
    if len(grid) != points or sorted(limits) != sorted(grid):
        raise SourceError(f"{path}: {len(grid)} grid points and {len(limits)} with limits, not {points} each")
    for key, values in limits.items():
        if len(values) != LIMIT_POINTS:
            raise SourceError(f"{path}: grid point {key} has {len(values)} limits, not {LIMIT_POINTS}")
    return agree, grid, limits


def parse_curve(text, source):
    """model_curve_tb's output: the period at codes 0 to 63, s. Every line must be its own."""
    curve, done = {}, False
    for line in text.splitlines():
        words = line.split()
        if words == ["done"] and not done:
            done = True
        elif len(words) == 3 and words[0] == "curve" and words[1].isdigit() and not done:
            code = int(words[1])
            if code in curve:
                raise SourceError(f"{source}: repeated code in {line!r}")
            curve[code] = number(words[2], source, line)
        else:
            raise SourceError(f"{source}: unexpected line {line!r}")
    if not done or sorted(curve) != list(range(CODES)):
        raise SourceError(f"{source}: {len(curve)} codes and {'a' if done else 'no'} done line, not {CODES} and done")
    if any(period <= 0 for period in curve.values()):
        raise SourceError(f"{source}: a period is not positive")
    return [curve[code] for code in range(CODES)]


def parse_sweep(deck, path):
    """The drift deck as run: its sweep's name and points, in the order that they are run."""
    names = re.findall(r"^set sweep_name\s*=\s*(\S+)\s*$", deck, re.M)
    points = re.findall(r"^set sweep_points\s*=\s*\(([^)]*)\)\s*$", deck, re.M)
    if len(names) != 1 or len(points) != 1:
        raise SourceError(f"{path}: no single sweep_name and sweep_points line")
    values = [number(word, path, points[0]) for word in points[0].split()]
    if len(values) != 3:
        raise SourceError(f"{path}: {len(values)} sweep points, not 3 (the reference, then two ends)")
    return names[0], values


def parse_drift_log(text, path):
    """A drift deck's run.log: the settled period at its three points, us, in the sweep's order.
    The deck's own drift lines must follow from them."""
    if re.search(r"^\s*error", text, re.M | re.I):
        raise SourceError(f"{path}: the deck printed an error")
    period = [number(value, path, value) for value in re.findall(r"^period_us\s*=\s*(\S+)\s*$", text, re.M)]
    vc = re.findall(r"^vc_v\s*=\s*(\S+)\s*$", text, re.M)
    drift = [number(value, path, value) for value in re.findall(r"^drift_pct\s*=\s*(\S+)\s*$", text, re.M)]
    if len(period) != 3 or len(vc) != 3 or len(drift) != 2:
        raise SourceError(f"{path}: {len(period)} period_us, {len(vc)} vc_v and {len(drift)} drift_pct lines, "
                          "not 3, 3 and 2")
    for index, printed in enumerate(drift, 1):
        if abs(100 * (period[index] / period[0] - 1) - printed) > 1e-3:
            raise SourceError(f"{path}: drift_pct {printed} does not follow from the periods {period}")
    return period


def parse_post_log(text, path):
    """periods.py's output: settle_us and settled_period_us."""
    found = {}
    for name in ["settle_us", "settled_period_us"]:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise SourceError(f"{path}: no single {name} line")
        found[name] = number(values[0], path, values[0])
    return found["settle_us"], found["settled_period_us"]


def wakeup_periods(wave_path, start, level):
    """Each clk period after en: (its end from en, s; period, s), the settled period and the
    settle time, as periods.py reads them."""
    try:
        times, values = periods.read_wave(wave_path)
        edges = periods.rising_edges(times, values, level)
        settle, settled, _ = periods.settle_time(edges, start, tolerance=WAKEUP_BAND)
    except ValueError as error:
        raise SourceError(f"{wave_path}: {error}") from None
    rows = [(later - start, later - earlier) for earlier, later in zip(edges, edges[1:]) if earlier >= start]
    return rows, settled, settle


# ---------------------------------------------------------------- the run's sources

def bench_dir(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def model_curve(params, point):
    """The model's settled period at every code, from the model run in Icarus."""
    vdd, temp, film, mim = point
    with tempfile.TemporaryDirectory(prefix="model_curve_") as folder:
        binary = os.path.join(folder, "model_curve.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-s", "model_curve_tb", "-o", binary] + MODEL_SOURCES,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SourceError(f"iverilog of {' '.join(MODEL_SOURCES)} failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", binary, f"+ft_osc_params={params}", f"+vdd={vdd!r}",
                                 f"+temp={temp!r}", f"+film={film!r}", f"+mim={mim}"],
                                capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise SourceError(f"the model's curve run on {params} failed:\n{result.stdout}{result.stderr}")
        return parse_curve(result.stdout, f"model_curve_tb on {params}")


def read_sources(run):
    corners = read_corners()
    data = {"corners": corners}

    # 1. period against code at tt
    folder = bench_dir(run, "trim_model", "tt")
    command = os.path.join(folder, "command.log")
    point, agreement = parse_command_log(read_text(command, "trim_model bench's output at tt"), command)
    _, vdd, temp = corners["tt"]
    if (point[0], point[1]) != (vdd, temp):
        raise SourceError(f"{command}: the corner's point {point[:2]} is not tt's {vdd} V, {temp} C")
    params = os.path.join(folder, "ft_osc_model.params")
    need(params, "the model's fitted parameters at tt")
    curve = model_curve(os.path.abspath(params), point)
    data["curve"], data["agreement"], data["point"] = curve, agreement, point

    # 4. frame limit over the grid, each corner; tt's agree lines must equal the curve
    data["grid"] = {}
    for corner in corners:
        log = os.path.join(bench_dir(run, "trim_model", corner), "model", "run.log")
        agree, grid, limits = parse_model_log(read_text(log, f"the model's run at {corner}"), log)
        data["grid"][corner] = (grid, limits)
        if corner == "tt":
            for code in AGREEMENT_CODES:
                if abs(agree[code] / curve[code] - 1) > CURVE_TOLERANCE:
                    raise SourceError(f"{log}: agree period {agree[code]} s at code {code} is not the curve's "
                                      f"{curve[code]} s")
    data["frame_row"] = read_row("frame_limit")

    # 2. drift with supply and with temperature, each corner
    data["drift"] = {}
    for bench, sweep, row in [("core_supply", "supply", "supply_drift"), ("core_temp", "temperature", "temp_drift")]:
        sweeps = {}
        for corner in corners:
            folder = bench_dir(run, bench, corner)
            deck = os.path.join(folder, "run.sp")
            name, points = parse_sweep(read_text(deck, f"the {bench} deck as run at {corner}"), deck)
            first = next(iter(sweeps.values()))[0] if sweeps else points
            if name != sweep or points != first:
                raise SourceError(f"{deck}: sweep {name} over {points}, not the {sweep} sweep of the other corners")
            log = os.path.join(folder, "run.log")
            sweeps[corner] = (points, parse_drift_log(read_text(log, f"the {bench} run at {corner}"), log))
        data["drift"][bench] = (sweeps, read_row(row))

    # 3. wake-up, each corner
    start, level = wakeup_post()
    data["wakeup"] = {}
    for corner in corners:
        folder = bench_dir(run, "wakeup", corner)
        wave = os.path.join(folder, "clk.txt")
        need(wave, f"the wakeup bench's clk waveform at {corner}")
        rows, settled, settle = wakeup_periods(wave, start, level)
        post = os.path.join(folder, "post.log")
        settle_us, _ = parse_post_log(read_text(post, f"the wakeup bench's settle time at {corner}"), post)
        if abs(settle * 1e6 - settle_us) > SETTLE_TOLERANCE_US:
            raise SourceError(f"{post}: settle_us {settle_us} is not {settle * 1e6:.4f} as read from {wave}")
        data["wakeup"][corner] = (rows, settled, settle)
    data["wakeup_row"] = read_row("wakeup", bounds=("max",))[0]
    return data


# ---------------------------------------------------------------- plots

def figure(plt, title):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.suptitle(title, fontsize=11)
    return fig


def caption(fig, name, source):
    """Two lines under the plot: the run that made it, and the files that it read."""
    fig.text(0.01, 0.045, name, fontsize=7.5, color="#222222", ha="left", va="bottom")
    fig.text(0.01, 0.01, source, fontsize=7, color="#555555", ha="left", va="bottom")


def save(fig, path):
    """The figure as a PNG of at most PALETTE colours, which keeps it small."""
    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    print(f"{path}: {os.path.getsize(path) / 1024:.1f} kB")


def interval_rate(values):
    """clk period in us <-> the rate of intervals of DIVIDER periods in Hz (its own inverse)."""
    values = numpy.asarray(values, dtype=float)
    out = numpy.full_like(values, numpy.inf)
    numpy.divide(1e6 / DIVIDER, values, out=out, where=values > 0)
    return out


def plot_period_code(plt, data, name, path):
    curve, agreement = data["curve"], data["agreement"]
    vdd, temp, film, mim = data["point"]
    fig = figure(plt, f"Period against trim code, tt, {vdd:g} V, {temp:g} C")
    ax = fig.add_axes([0.1, 0.22, 0.77, 0.67])
    ax.plot(range(CODES), [period * 1e6 for period in curve], color=COLOURS["tt"], lw=1.5,
            label=f"model, settled (film {film:.2f}, MIM {MIMS[mim]})")
    codes = sorted(agreement)
    ax.plot(codes, [agreement[code][1] * 1e6 for code in codes], "s", color="black", mfc="none", ms=8,
            mew=1.5, label="drawn core, extracted")
    for code in codes:
        # below the rising curve at code 0, above it elsewhere
        _, core, error = agreement[code]
        first = code == codes[0]
        ax.annotate(f"{core * 1e6:.3f} us\nmodel {error:+.2f}%", (code, core * 1e6), textcoords="offset points",
                    xytext=(12, -4) if first else (-10, 6), ha="left" if first else "right",
                    va="top" if first else "bottom", fontsize=8)
    span = max(curve) - min(curve)
    ax.set_ylim(1e6 * (min(curve) - 0.2 * span), 1e6 * (max(curve) + 0.2 * span))
    ax.set_xlabel("trim code")
    ax.set_ylabel("clk period, us")
    ax.set_xlim(-2, CODES + 1)
    ax.grid(True, lw=0.4, color="#cccccc")
    ax.legend(loc="upper left", fontsize=8, frameon=False)
    rate = ax.secondary_yaxis("right", functions=(interval_rate, interval_rate))
    rate.set_ylabel(f"1/({DIVIDER} periods), Hz")
    low, high = sorted(interval_rate(ax.get_ylim()))
    rate.set_yticks([tick for tick in RATE_TICKS if low <= tick <= high])
    caption(fig, name, "model: model/ft_osc_model.sv run with spec/trim_model/tt/ft_osc_model.params; "
                       "drawn core: spec/trim_model/tt/command.log")
    save(fig, path)
    plt.close(fig)


def plot_drift(plt, data, name, path):
    corners = data["corners"]
    fig = figure(plt, "Period change at code 32, extracted core")
    panels = [("core_supply", "supply, V", 2, "C"), ("core_temp", "temperature, C", 1, "V")]
    for index, (bench, xlabel, fixed, unit) in enumerate(panels):
        sweeps, (low, high) = data["drift"][bench]
        ax = fig.add_axes([0.1 + 0.47 * index, 0.24, 0.38, 0.64])
        for corner, (points, period) in sweeps.items():
            order = sorted(range(3), key=lambda k: points[k])
            ax.plot([points[k] for k in order], [100 * (period[k] / period[0] - 1) for k in order],
                    marker=MARKERS.get(corner, "o"), color=COLOURS.get(corner), lw=1.2, ms=5,
                    label=f"{corner} ({corners[corner][0]}, {corners[corner][fixed]:g} {unit})")
        for limit in (low, high):
            ax.axhline(limit, ls="--", lw=1, color="#555555")
        reference = sweeps["tt"][0][0]
        ax.set_title(f"against {reference:g} {xlabel.split(', ')[1]}; dashed: row limits {low:+g}%, {high:+g}%")
        ax.set_xlabel(xlabel)
        ax.set_ylabel("period change, %")
        ax.set_ylim(1.25 * low, 1.25 * high)
        ax.set_xticks(sorted(sweeps["tt"][0]))
        ax.grid(True, lw=0.4, color="#cccccc")
        ax.legend(loc="upper left", bbox_to_anchor=(0, 0.86), fontsize=7, frameon=False)
    caption(fig, name, "spec/core_supply/*/run.log and spec/core_temp/*/run.log, in the order of each run.sp's sweep")
    save(fig, path)
    plt.close(fig)


def plot_wakeup(plt, data, name, path):
    corners = data["corners"]
    fig = figure(plt, "Wake-up: clk period after en, code 32, extracted core")
    ax = fig.add_axes([0.1, 0.22, 0.86, 0.67])
    band = 100 * WAKEUP_BAND
    ax.axhspan(-band, band, color="#e8e8e8", lw=0, label=f"within {band:g}% of the settled period")
    worst = band
    for corner, (rows, settled, settle) in data["wakeup"].items():
        deviation = [100 * (period / settled - 1) for _, period in rows]
        worst = max(worst, max(abs(value) for value in deviation))
        ax.plot([end * 1e6 for end, _ in rows], deviation, marker=MARKERS.get(corner, "o"), ms=3, lw=1,
                color=COLOURS.get(corner),
                label=f"{corner} ({corners[corner][0]}, {corners[corner][1]:g} V, {corners[corner][2]:g} C): "
                      f"settles to {settled * 1e6:.3f} us, within {band:g}% after {settle * 1e6:.1f} us")
        ax.axvline(settle * 1e6, ls=":", lw=1, color=COLOURS.get(corner))
    limit = data["wakeup_row"]
    ax.axvline(limit, ls="--", lw=1, color="#555555")
    ax.annotate(f"row limit {limit:g} us", (limit, -worst), textcoords="offset points", xytext=(-4, 0),
                rotation=90, ha="right", va="bottom", fontsize=7, color="#555555")
    ax.set_xlabel("time from en, us (at the end of each period); dotted: settle time")
    ax.set_ylabel("period against settled, %")
    ax.set_ylim(-1.15 * worst, 1.15 * worst)
    ax.set_xlim(left=0)
    ax.grid(True, lw=0.4, color="#cccccc")
    ax.legend(loc="upper right", fontsize=7, framealpha=1, facecolor="white", edgecolor="white")
    caption(fig, name, "spec/wakeup/*/clk.txt, read by benches/periods.py as the bench's post command reads it")
    save(fig, path)
    plt.close(fig)


def plot_frame_limit(plt, data, name, path):
    corners = data["corners"]
    low, high = data["frame_row"]
    fig = figure(plt, "Frame limit after trim over the grid, model")
    ax = fig.add_axes([0.1, 0.27, 0.87, 0.56])
    keys = sorted(data["grid"]["tt"][0], key=lambda key: (key[0], MIMS.index(key[1])))
    count = len(corners)
    supplies, temps = set(), set()
    for offset, (corner, (grid, limits)) in enumerate(data["grid"].items()):
        if sorted(grid) != sorted(keys):
            raise SourceError(f"the grid at {corner} is not tt's")
        shift = (offset - (count - 1) / 2) * 0.24
        for index, key in enumerate(keys):
            values = limits[key].values()
            supplies.update(at[0] for at in limits[key])
            temps.update(at[1] for at in limits[key])
            x = index + shift
            ax.plot([x, x], [min(values), max(values)], color=COLOURS.get(corner), lw=3, solid_capstyle="butt",
                    label=corner if index == 0 else None)
            ax.annotate(str(grid[key][0]), (x, min(values)), textcoords="offset points", xytext=(0, -3),
                        ha="center", va="top", fontsize=6.5, color=COLOURS.get(corner))
    for limit in (low, high):
        ax.axhline(limit, ls="--", lw=1, color="#555555")
    ax.set_title(f"trimmed at 1.8 V, 27 C; bar: lowest to highest over {min(supplies):g} to {max(supplies):g} V "
                 f"and {min(temps):g} to {max(temps):g} C\nnumber: code chosen; dashed: row limits {low:g} and {high:g} Hz")
    ax.set_xticks(range(len(keys)))
    ax.set_xticklabels([f"film {film:.1f}\nMIM {mim}" for film, mim in keys], fontsize=7)
    ax.set_ylabel("frame limit, Hz")
    ax.set_ylim(low - 0.3 * (high - low), high + 0.1 * (high - low))
    ax.set_xlim(-0.6, len(keys) - 0.4)
    ax.grid(True, axis="y", lw=0.4, color="#cccccc")
    ax.legend(loc="lower center", ncol=count, fontsize=7, frameon=False)
    caption(fig, name, "spec/trim_model/*/model/run.log; film: res_high_po body against nominal; "
                       "transistors, heads, res_generic_po: the corner's")
    save(fig, path)
    plt.close(fig)


def draw(data, name, out):
    try:
        import matplotlib
    except ImportError:
        raise SourceError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8})
    os.makedirs(out, exist_ok=True)
    plot_period_code(plt, data, name, os.path.join(out, "period_code.png"))
    plot_drift(plt, data, name, os.path.join(out, "drift.png"))
    plot_wakeup(plt, data, name, os.path.join(out, "wakeup.png"))
    plot_frame_limit(plt, data, name, os.path.join(out, "frame_limit.png"))


# ---------------------------------------------------------------- self-test

def self_test():
    """The parsers on small inputs written here, each good case read and each bad one refused."""
    failures = []

    def expect_error(what, function, *args):
        try:
            function(*args)
        except SourceError:
            return
        failures.append(f"{what}: no error")

    def check(what, condition):
        if not condition:
            failures.append(what)

    with tempfile.TemporaryDirectory(prefix="datasheet_plots_test_") as folder:
        # a missing file is an error naming it
        missing = os.path.join(folder, "absent.log")
        try:
            read_text(missing, "test")
            failures.append("missing file: no error")
        except SourceError as error:
            check("missing file: the error names it", missing in str(error))

        command = ("corner tt: 1.8 V, 27.0 C, film 1.0000 of nominal (325 Ohm/sq), MIM nom; R1 = 5 timing chains\n"
                   "agreement at code 0: model 4.0138 us, drawn core 4.0200 us, -0.154%\n"
                   "agreement at code 32: model 8.0587 us, drawn core 8.0500 us, +0.108%\n"
                   "agreement at code 63: model 12.0050 us, drawn core 11.9000 us, +0.882%\n")
        point, agreement = parse_command_log(command, "command.log")
        check("command.log: point", point == (1.8, 27.0, 1.0, 1))
        check("command.log: agreement", abs(agreement[32][1] - 8.05e-6) < 1e-15 and agreement[63][2] == 0.882)
        expect_error("command.log without code 63", parse_command_log, command.rsplit("agreement", 1)[0], "x")
        expect_error("command.log with a bad number", parse_command_log, command.replace("8.0500", "8.O500"), "x")
        expect_error("command.log without its corner", parse_command_log, command.split("\n", 1)[1], "x")

        lines = ["VCD info: nothing", "agree 0 4.0e-06", "agree 32 8.0e-06", "agree 63 1.2e-05"]
        for film in ["0.800", "1.000", "1.200"]:
            for mim in MIMS:
                lines.append(f"grid {film} {mim} 24 1.16e-01")
                lines += [f"limit {film} {mim} {vdd:.2f} {temp:.1f} {8.5 + 0.01 * k:.6f}"
                          for k, (vdd, temp) in enumerate((v, t) for v in (1.7, 1.8, 1.9)
                                                          for t in (-40, -5, 27, 63, 100))]
        lines += ["done", "trim_search_tb.sv:160: $finish called at 1 (1ps)"]
        model_log = "\n".join(lines) + "\n"
        agree, grid, limits = parse_model_log(model_log, "run.log")
        check("run.log: agree", agree == {0: 4e-6, 32: 8e-6, 63: 1.2e-5})
        check("run.log: grid", len(grid) == 9 and grid[(0.8, "high")] == (24, 0.116))
        check("run.log: limits", len(limits[(1.2, "low")]) == 15 and limits[(1.0, "nom")][(1.9, 100.0)] == 8.64)
        expect_error("run.log without done", parse_model_log, model_log.replace("done\n", ""), "x")
        expect_error("run.log with a cut limit line", parse_model_log,
                     model_log.replace("limit 1.000 nom 1.80 27.0 8.570000", "limit 1.000 nom 1.80 27.0"), "x")
        expect_error("run.log missing a limit", parse_model_log,
                     model_log.replace("limit 1.000 nom 1.80 27.0 8.570000\n", ""), "x")
        expect_error("run.log with an unknown MIM", parse_model_log, model_log.replace(" nom 24 ", " typ 24 "), "x")

        curve_text = "".join(f"curve {code} {4e-6 + code * 1.25e-7:.9e}\n" for code in range(64)) + "done\n"
        curve = parse_curve(curve_text, "curve")
        check("curve: 64 codes in order", len(curve) == 64 and abs(curve[32] - 8e-6) < 1e-15)
        expect_error("curve missing a code", parse_curve, curve_text.replace("curve 17 ", "curve 71 "), "x")
        expect_error("curve with a stray line", parse_curve, curve_text + "warning: something\n", "x")
        expect_error("curve without done", parse_curve, curve_text.replace("done\n", ""), "x")

        deck = ".control\nset sweep_name = supply\nset sweep_points = ( 1.8 1.7 1.9 )\n.endc\n"
        check("deck: sweep", parse_sweep(deck, "run.sp") == ("supply", [1.8, 1.7, 1.9]))
        expect_error("deck with two points", parse_sweep, deck.replace(" 1.9 ", " "), "x")
        expect_error("deck without its sweep", parse_sweep, ".control\n.endc\n", "x")

        drift = ("xcore.xamp_mirror 1.6e-14\nperiod_us = 8.0000000000e+00\nvc_v = 1.136\n"
                 "period_us = 7.9200000000e+00\nvc_v = 1.069\nperiod_us = 8.0400000000e+00\nvc_v = 1.203\n"
                 "drift_pct = -1.0000000000e+00\ndrift_pct = 5.0000000000e-01\n")
        check("drift log: periods", parse_drift_log(drift, "run.log") == [8.0, 7.92, 8.04])
        expect_error("drift log with an error", parse_drift_log,
                     "Error: a supply point did not settle, so no drift is read\n", "x")
        expect_error("drift log with a point missing", parse_drift_log,
                     drift.replace("period_us = 7.9200000000e+00\n", ""), "x")
        expect_error("drift log whose drift does not follow", parse_drift_log,
                     drift.replace("drift_pct = 5.0", "drift_pct = 6.0"), "x")

        post = "settle_us = 12.2707\nsettled_period_us = 8.04978\nfull_periods = 85\n"
        check("post.log", parse_post_log(post, "post.log") == (12.2707, 8.04978))
        expect_error("post.log with an error", parse_post_log, "Error: only 3 full periods after the start\n", "x")

        # a clock of 1 us periods from en at 5 us, whose first three periods are 3% long
        wave = os.path.join(folder, "clk.txt")
        with open(wave, "w") as stream:
            time = 0.0
            stream.write(f" {time:.10e}  {0.0:.10e} \n")
            time = 5.5e-6
            for index in range(60):
                period = 1.03e-6 if index < 3 else 1e-6
                for share, value in [(0.0, 0.0), (0.001, 1.8), (0.5, 1.8), (0.501, 0.0)]:
                    stream.write(f" {time + share * period:.10e}  {value:.10e} \n")
                time += period
        rows, settled, settle = wakeup_periods(wave, 5e-6, 0.9)
        check("clk.txt: settled period", abs(settled - 1e-6) < 1e-12)
        check("clk.txt: periods", len(rows) == 59 and abs(rows[0][1] - 1.03e-6) < 1e-12)
        check("clk.txt: settle time", abs(settle - (rows[2][0])) < 1e-12)
        with open(wave, "a") as stream:
            stream.write("1.0e-3 not-a-number\n")
        expect_error("clk.txt with a bad line", wakeup_periods, wave, 5e-6, 0.9)

    check("configuration: corners", "tt" in read_corners())
    check("configuration: wake-up start and level", wakeup_post()[0] > 0)
    for row in ["supply_drift", "temp_drift", "frame_limit"]:
        low, high = read_row(row)
        check(f"configuration: row {row}", low < high)
    check("configuration: row wakeup", read_row("wakeup", bounds=("max",))[0] > 0)

    for failure in failures:
        print(f"self-test: {failure}")
    print(f"self-test: {'FAILED' if failures else 'passed'}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "frame_timer"),
                        help="the run folder of one sign-off run of signoff/frame_timer.toml")
    parser.add_argument("--name", help="the run's name, which every plot carries, e.g. "
                                       "'CI run of commit abc1234, 2026-12-25'")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"), help="folder of the PNGs")
    parser.add_argument("--self-test", action="store_true", help="check the parsers on inputs written here")
    arguments = parser.parse_args(argv)
    if arguments.self_test:
        return self_test()
    if not arguments.name:
        parser.error("--name is required: every plot names the run that made it")
    try:
        if not os.path.isdir(arguments.run):
            raise SourceError(f"{arguments.run}: no such run folder")
        data = read_sources(arguments.run)
        draw(data, arguments.name, arguments.out)
    except SourceError as error:
        print(f"datasheet_plots: error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
