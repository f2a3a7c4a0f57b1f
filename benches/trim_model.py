#!/usr/bin/env python3
"""trim_model bench (a sign-off command bench, run once a corner).

1. Block runs at the corner (ngspice, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
   - trim_model_dc.sp: the divider's alpha = vref/vdda and beta = vpre/vdda, and the timing
     chain and charge switch, at 1.7/1.8/1.9 V and -40/27/100 C, once for each film (the
     res_high_po body sheet at 0.8, 1.0 and 1.2 of the kit's nominal, and at the corner's own);
   - trim_model_ramp.sp: the half-cells' ramps in the drawn core with vc held at vpre, at codes
     0, 1, 2, 4, 8, 16, 32 and 63 with MIM nominal, at codes 0 and 63 with MIM low and high, all at
     the corner's supply and temperature, and at code 32 at the nine supply and temperature
     points; each gives the ramp node's capacitance, the mux's break, the ramp's start and the
     comparator and latch delay.
2. The fit: each quantity that moves with supply and temperature becomes the quadratic through
   its nine points; the capacitances become a code-0 value and one step a bit for each MIM
   corner. The parameters go to ft_osc_model.params in the run folder.
3. The model (model/ft_osc_model.sv) runs in Icarus with the frame logic (benches/trim_search_tb.sv):
   its period at codes 0, 32 and 63 and at every code at the corner, the production trim search
   at 27 C and 1.8 V
   for every grid point (film 0.8, 1.0, 1.2; MIM low, nominal, high; heads, res_generic_po and
   transistors at the corner's), and the frame limit at the chosen code over 1.7 to 1.9 V and
   -40 to 100 C.
4. trim_model_core.sp: the drawn core's settled period at codes 0, 32 and 63 at the corner.

Prints frame_limit_hz (the lowest and the highest limit over the grid and the ranges),
period_error_pct (the model's error of largest size against the drawn core) and bit_step_pct
(the smallest period step from a code to that code with one more bit set, over all 64 codes:
positive means a trim pin can only lower the limit), with the grid, the codes and the margins
as text. Exits non-zero when any run fails or any figure is missing.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from periods import rising_edges  # noqa: E402

SUPPLIES = [1.7, 1.8, 1.9]
TEMPS = [-40.0, 27.0, 100.0]
FILMS = [0.8, 1.0, 1.2]
MIMS = ["low", "nom", "high"]
BIT_CODES = [0, 1, 2, 4, 8, 16, 32]
AGREEMENT_CODES = [0, 32, 63]
RAMP_LEVELS = (0.10, 0.55)   # of vdda: where each ramp is read, below vpre (0.63 vdda)
JOBS = 2                     # ngspice runs at once, one thread each (signoff runs the corners and other benches beside it)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"
BODY = "sw_sky130_fd_pr__res_high_po_rs"


def read(path):
    with open(path) as stream:
        return stream.read()


def write(path, text):
    with open(path, "w") as stream:
        stream.write(text)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_model: {name} is not set (run by signoff)")
    return value


# ---------------------------------------------------------------- headers for the grid

def body_sheet(path):
    """The res_high_po body sheet that a parameter file sets, corner_factor = 1."""
    match = re.search(r"^\.param\s+" + BODY + r"\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                      read(path), re.M)
    if not match:
        raise ValueError(f"{path}: no {BODY} line of the form {{a+corner_factor*b}}")
    return float(match.group(1)) + float(match.group(2))


def header_parts(header):
    """The corner header's res and cap parameter files."""
    text = read(header)
    res = re.findall(r"^\.include\s+(\S*/parameters_res_\w+\.spice)\s*$", text, re.M)
    cap = re.findall(r"^\.include\s+(\S*/parameters_cap_(\w+)\.spice)\s*$", text, re.M)
    if len(res) != 1 or len(cap) != 1:
        raise ValueError(f"{header}: expected one res and one cap parameter file")
    return text, res[0], cap[0][0], cap[0][1]


def write_header(folder, header, film=None, mim=None):
    """A copy of the corner's header with the body sheet at film x the kit's nominal (heads and
    res_generic_po stay the corner's) and/or the MIM parameters of the kit's low, nom or high file."""
    text, res_file, cap_file, _ = header_parts(header)
    if film is not None:
        nominal = body_sheet(os.path.join(os.path.dirname(res_file), "parameters_res_nom.spice"))
        res_text = read(res_file)
        pattern = re.compile(r"^\.param\s+" + BODY + r"\s*=.*$", re.M)
        if len(pattern.findall(res_text)) != 1:
            raise ValueError(f"{res_file}: {BODY} is not set exactly once")
        res_text = pattern.sub(f".param {BODY} = {nominal * film!r}", res_text)
        local = os.path.join(folder, "parameters_res.spice")
        write(local, res_text)
        text = text.replace(f".include {res_file}", f".include {local}")
    if mim is not None:
        kit_cap = os.path.join(os.path.dirname(cap_file), f"parameters_cap_{mim}.spice")
        if not os.path.exists(kit_cap):
            raise ValueError(f"{kit_cap}: no such parameter file")
        text = text.replace(f".include {cap_file}", f".include {kit_cap}")
    path = os.path.join(folder, "header.spice")
    write(path, text)
    return path


# ---------------------------------------------------------------- runs

def trim_lines(code):
    lines = []
    for bit in range(6):
        if code >> bit & 1:
            lines.append(f"bt{bit} t{bit} 0 v = v(vdda)")
        else:
            lines.append(f"vt{bit} t{bit} 0 0")
    return "\n".join(lines)


def run_deck(folder, template, values):
    """Writes the deck from its template in benches/ and runs it in its own folder."""
    os.makedirs(folder, exist_ok=True)
    write(os.path.join(folder, ".spiceinit"), SPICEINIT)
    text = read(os.path.join(ROOT, "benches", template)).replace("@ROOT@", ROOT)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ValueError(f"{template}: {left[0]} not filled")
    write(os.path.join(folder, "deck.sp"), text)
    with open(os.path.join(folder, "deck.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = read(os.path.join(folder, "deck.log"))
    if result.returncode != 0 or re.search(r"^\s*Error", log_text, re.M | re.I):
        raise RuntimeError(f"{folder}/deck.sp: ngspice failed (see deck.log)")
    return log_text


def dc_runs(folder, header, netlist, film):
    """Rows (temp, vdd) -> (alpha, beta, rchain, ron) of one film; film None is the corner's own."""
    os.makedirs(folder, exist_ok=True)
    head = write_header(folder, header, film=film)
    log = run_deck(folder, "trim_model_dc.sp", {"HEADER": head, "NETLIST": netlist})
    rows = {}
    for line in log.splitlines():
        if line.startswith("dc_point"):
            words = line.split()
            values = [float(word) for word in words[1:]]
            if len(values) != 6 or not all(math.isfinite(value) for value in values):
                raise ValueError(f"{folder}: unreadable line {line!r}")
            rows[(values[0], values[1])] = tuple(values[2:])
    if len(rows) != len(SUPPLIES) * len(TEMPS):
        raise ValueError(f"{folder}: {len(rows)} operating points, not {len(SUPPLIES) * len(TEMPS)}")
    for (temp, vdd), (alpha, beta, rchain, ron) in rows.items():
        if not (0.2 < alpha < 0.6 and alpha < beta < 0.9 and rchain > 0 and ron > 0):
            raise ValueError(f"{folder}: implausible operating point at {vdd} V, {temp} C: {rows[(temp, vdd)]}")
    return rows


def read_columns(path, count):
    """wrdata columns: (time, value) pairs for count vectors; returns time and the values."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * count} columns of samples")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    out = []
    above = values > level
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def ramp_run(folder, header, netlist, code, vdd, temp, guess):
    """One preset run; returns the waveform arrays. guess is the half-period guessed, s."""
    for attempt in range(3):
        stop = 1e-6 + 2e-6 + 3.6 * guess
        run_deck(folder, "trim_model_ramp.sp", {"HEADER": header, "NETLIST": netlist, "VDD": vdd, "TEMP": temp,
                                                "TRIM": trim_lines(code), "STOP": f"{stop:.6g}"})
        times, (clk, ra, rb, ma, mb) = read_columns(os.path.join(folder, "ramp.txt"), 5)
        if len(crossings(times, ma, vdd / 2, False)) >= 2:
            return times, clk, ra, rb, ma, mb
        guess *= 1.8
    raise RuntimeError(f"{folder}: fewer than two whole half-periods of cell A")


def half_period(times, ramp, make, brk, other_brk, vdd, vth, vpre, which):
    """One whole half-period of a cell: it starts when the other cell's mux breaks, its own mux
    makes t_b later, and it ends when its own mux breaks. The ramp's exponential towards vth is
    read at two levels, giving tau and its origin (t_s after the start)."""
    ends = crossings(times, brk, vdd / 2, False)
    makes = crossings(times, make, vdd / 2, True)
    starts = crossings(times, other_brk, vdd / 2, False)
    for end in reversed(ends):
        make_before = [t for t in makes if t < end]
        start_before = [t for t in starts if t < (make_before[-1] if make_before else -1)]
        if not make_before or not start_before:
            continue
        start, made = start_before[-1], make_before[-1]
        levels = [level * vdd for level in RAMP_LEVELS]
        mask = (times >= start) & (times <= end)
        t_low = [t for t in crossings(times[mask], ramp[mask], levels[0], True)]
        t_high = [t for t in crossings(times[mask], ramp[mask], levels[1], True)]
        if not t_low or not t_high:
            continue
        tau = (t_high[0] - t_low[0]) / math.log((vth - levels[0]) / (vth - levels[1]))
        origin = t_low[0] + tau * math.log(1 - levels[0] / vth)
        hp = end - start
        return dict(tau=tau, ts=origin - start, tb=made - start, hp=hp,
                    td=hp - (origin - start) - tau * math.log(vth / (vth - vpre)), start=start, cell=which)
    raise RuntimeError(f"no whole half-period of cell {which}")


def solve_quadratic(points):
    """points: {(vdd, temp): value} at the nine points -> c[i][j] of sum c_ij dv^i dT^j."""
    rows, rhs = [], []
    for (vdd, temp), value in sorted(points.items()):
        dv, dt = vdd - 1.8, temp - 27.0
        rows.append([dv ** i * dt ** j for i in range(3) for j in range(3)])
        rhs.append(value)
    coef = numpy.linalg.solve(numpy.array(rows), numpy.array(rhs))
    return coef.reshape(3, 3)


def quadratic(coef, vdd, temp):
    dv, dt = vdd - 1.8, temp - 27.0
    return sum(coef[i][j] * dv ** i * dt ** j for i in range(3) for j in range(3))


def segment_ratio():
    """R1 over the timing chain: the count of equal res_high_po segments in each netlist."""
    core = read(os.path.join(ROOT, "spice", "ft_osc_core.spice"))
    cell = read(os.path.join(ROOT, "build", "xschem", "ft_halfcell.spice"))
    r1 = re.findall(r"^xr1_\d+ \S+ \S+ \S+ (sky130_fd_pr__res_high_po w=\S+ l=\S+)", core, re.M | re.I)
    chain = re.findall(r"^XXR\[\d+\] \S+ \S+ \S+ (sky130_fd_pr__res_high_po W=\S+ L=\S+)", cell, re.M)
    kinds = {item.lower() for item in r1 + chain}
    if not r1 or not chain or len(kinds) != 1:
        raise ValueError(f"R1 and the timing chain are not all one segment: {sorted(kinds)}")
    return len(r1) / len(chain)


# ---------------------------------------------------------------- main

def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    out = env("SIGNOFF_DIR")
    vdd0 = float(env("SIGNOFF_VDD"))
    temp0 = float(env("SIGNOFF_TEMP"))
    _, res_file, _, corner_cap = header_parts(header)
    nominal = body_sheet(os.path.join(os.path.dirname(res_file), "parameters_res_nom.spice"))
    corner_film = body_sheet(res_file) / nominal
    corner_mim = {"nom": 1, "low": 0, "high": 2}.get(corner_cap)
    if corner_mim is None:
        raise SystemExit(f"trim_model: cap file {corner_cap} is not low, nom or high")
    if (vdd0, temp0) not in {(v, t) for v in SUPPLIES for t in TEMPS}:
        raise SystemExit(f"trim_model: the corner's {vdd0} V, {temp0} C is not one of the fit's points")
    ratio = segment_ratio()
    print(f"corner {env('SIGNOFF_CORNER')}: {vdd0} V, {temp0} C, film {corner_film:.4f} of nominal "
          f"({nominal:g} Ohm/sq), MIM {corner_cap}; R1 = {ratio:g} timing chains")

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS)

    # 4, started first as the longest runs: the drawn core settled at codes 0, 32 and 63
    core_jobs = {code: pool.submit(core_run, os.path.join(out, f"core_code{code}"), header, netlist, code, vdd0, temp0)
                 for code in AGREEMENT_CODES}

    # 1a. DC block runs, one deck a film
    films = FILMS + [None]
    dc_jobs = {film: pool.submit(dc_runs, os.path.join(out, f"dc_film_{film or 'corner'}"), header, netlist, film)
               for film in films}
    dc = {film: job.result() for film, job in dc_jobs.items()}

    def corner_values(temp, vdd):
        alpha, beta, rchain, ron = dc[None][(temp, vdd)]
        r1 = ratio * rchain
        r = rchain + ron
        vref = alpha * vdd
        return r, r1, (r1 * vdd + r * vref) / (r + r1), beta * vdd

    # 1b. ramp runs in the drawn core
    mim_headers = {}
    for mim in MIMS:
        folder = os.path.join(out, f"header_mim_{mim}")
        os.makedirs(folder, exist_ok=True)
        mim_headers[mim] = write_header(folder, header, mim=mim)
    runs = {}
    for code in BIT_CODES + [63]:
        runs[("nom", code, vdd0, temp0)] = None
    for mim in ["low", "high"]:
        for code in [0, 63]:
            runs[(mim, code, vdd0, temp0)] = None
    for vdd in SUPPLIES:
        for temp in TEMPS:
            runs[(MIMS[corner_mim], 32, vdd, temp)] = None

    def ramp_job(key):
        mim, code, vdd, temp = key
        folder = os.path.join(out, f"ramp_{mim}_{code}_{vdd}_{temp:g}")
        guess = 2.2e-6 * (1 + code / 23) * 1.2
        times, clk, ra, rb, ma, mb = ramp_run(folder, mim_headers[mim], netlist, code, vdd, temp, guess)
        r, r1, vth, vpre = corner_values(temp, vdd)
        halves = [half_period(times, ra, ma, ma, mb, vdd, vth, vpre, "A"),
                  half_period(times, rb, mb, mb, ma, vdd, vth, vpre, "B")]
        rises = rising_edges(list(times), list(clk), vdd / 2)
        if not rises:
            raise RuntimeError(f"{folder}: no clk rise")
        result = {name: sum(half[name] for half in halves) / 2 for name in ["tau", "ts", "tb", "hp", "td"]}
        result["cap"] = result["tau"] * (r + r1) / (r * r1)
        result["first_rise"] = rises[0]
        return key, result

    for key, result in pool.map(ramp_job, list(runs)):
        runs[key] = result

    # 2. the fit
    lines = [f"# ft_osc_model parameters at {env('SIGNOFF_CORNER')}, written by benches/trim_model.py from the "
             "block runs of this run folder"]
    for index, film in enumerate(FILMS):
        lines.append(f"film_f{index} {film!r}")
        for name, column in [("alpha", 0), ("beta", 1), ("rchain", 2)]:
            coef = solve_quadratic({(vdd, temp): dc[film][(temp, vdd)][column] for vdd in SUPPLIES for temp in TEMPS})
            lines += [f"{name}_f{index}_{i}{j} {float(coef[i][j])!r}" for i in range(3) for j in range(3)]
    coef = solve_quadratic({(vdd, temp): dc[1.0][(temp, vdd)][3] for vdd in SUPPLIES for temp in TEMPS})
    lines += [f"ron_{i}{j} {float(coef[i][j])!r}" for i in range(3) for j in range(3)]
    point = {(vdd, temp): runs[(MIMS[corner_mim], 32, vdd, temp)] for vdd in SUPPLIES for temp in TEMPS}
    c32 = point[(vdd0, temp0)]["cap"]
    ts32 = point[(vdd0, temp0)]["ts"]
    for name, key in [("cappoint", None), ("ts", "ts"), ("tb", "tb"), ("td", "td")]:
        # the capacitance against the corner's point; the ramp start as a shift from it
        values = {at: (run["cap"] / c32 if key is None else run[key] - ts32 if key == "ts" else run[key])
                  for at, run in point.items()}
        coef = solve_quadratic(values)
        lines += [f"{name}_{i}{j} {float(coef[i][j])!r}" for i in range(3) for j in range(3)]
    # each bit's step alone at MIM nominal; at MIM low and high the steps scale with the span
    # C(63) - C(0) measured there; eps makes C(63) exact (the model's cap())
    nom = {code: runs[("nom", code, vdd0, temp0)]["cap"] for code in BIT_CODES + [63]}
    steps = [nom[1 << bit] - nom[0] for bit in range(6)]
    span_nom = nom[63] - nom[0]
    eps = span_nom / sum(steps) - 1
    lines.append(f"cap_eps {float(eps)!r}")
    for index, mim in enumerate(MIMS):
        zero = runs[(mim, 0, vdd0, temp0)]["cap"]
        full = runs[(mim, 63, vdd0, temp0)]["cap"]
        lines.append(f"cap_m{index}_0 {float(zero)!r}")
        for bit in range(6):
            lines.append(f"cap_m{index}_b{bit} {float(steps[bit] * (full - zero) / span_nom)!r}")
    lines.append(f"r1_ratio {ratio!r}")
    # t_d against tau over the codes at MIM nominal, least squares (preset only)
    taus = numpy.array([runs[("nom", code, vdd0, temp0)]["tau"] for code in BIT_CODES + [63]])
    values = numpy.array([runs[("nom", code, vdd0, temp0)]["td"] for code in BIT_CODES + [63]])
    lines.append(f"td_slope {float(numpy.polyfit(taus, values, 1)[0])!r}")
    # the ramp start at codes 0 and 63 of each MIM corner, and its curvature against the switched
    # part x of the array through the single-bit runs at MIM nominal (the model's ramp_start())
    for index, mim in enumerate(MIMS):
        lines.append(f"ts0_m{index} {float(runs[(mim, 0, vdd0, temp0)]['ts'])!r}")
        lines.append(f"ts63_m{index} {float(runs[(mim, 63, vdd0, temp0)]['ts'])!r}")
    ts0, ts63 = runs[("nom", 0, vdd0, temp0)]["ts"], runs[("nom", 63, vdd0, temp0)]["ts"]
    xs = numpy.array([steps[bit] / sum(steps) for bit in range(6)])
    ys = numpy.array([(runs[("nom", 1 << bit, vdd0, temp0)]["ts"] - ts0) / (ts63 - ts0) for bit in range(6)])
    bend = xs * (xs - 1)
    lines.append(f"ts_curve {float(numpy.sum((ys - xs) * bend) / numpy.sum(bend * bend))!r}")
    start_run = runs[(MIMS[corner_mim], 32, vdd0, temp0)]
    lines.append(f"tstart {float(start_run['first_rise'] - 1e-6 - start_run['hp'])!r}")
    params = os.path.join(out, "ft_osc_model.params")
    write(params, "\n".join(lines) + "\n")
    print(f"model parameters: {params}")
    for code in BIT_CODES + [63]:
        run = runs[("nom", code, vdd0, temp0)]
        print(f"  ramp at code {code}, MIM nom: C {run['cap'] * 1e12:.4f} pF, tau {run['tau'] * 1e6:.4f} us, "
              f"t_s {run['ts'] * 1e9:.2f} ns, t_b {run['tb'] * 1e9:.2f} ns, t_d {run['td'] * 1e9:.2f} ns")
    print(f"  the array's steps at code 63 against the sum of its bits alone: {eps * 100:+.3f}%")

    # 3. the model: agreement points, trim search and frame limits
    model = run_model(out, params, vdd0, temp0, corner_film, corner_mim)

    # 4. the drawn core at codes 0, 32 and 63
    core = {code: job.result() for code, job in core_jobs.items()}

    errors = []
    for code in AGREEMENT_CODES:
        error = (model["agree"][code] / core[code] - 1) * 100
        errors.append(error)
        print(f"agreement at code {code}: model {model['agree'][code] * 1e6:.4f} us, drawn core "
              f"{core[code] * 1e6:.4f} us, {error:+.3f}%")
    print("grid: trimmed at 27 C and 1.8 V; limit read from tick_out; frame limit over 1.7 to 1.9 V and "
          "-40 to 100 C")
    limits = []
    for (film, mim), (code, tick) in model["grid"].items():
        values = model["limits"][(film, mim)]
        low, high = min(values.values()), max(values.values())
        limits += [low, high]
        print(f"  film {film:.1f}, MIM {mim:>4}: code {code:2d}, read {1 / tick:.4f} Hz; limit {low:.4f} to "
              f"{high:.4f} Hz (lowest at {min(values, key=values.get)}, highest at {max(values, key=values.get)})")
    low, high = min(limits), max(limits)
    print(f"frame limit over the grid: {low:.4f} to {high:.4f} Hz; margins against the specification's 8.0 "
          f"and 9.0 Hz: {(low / 8.0 - 1) * 100:+.2f}% and {(1 - high / 9.0) * 100:+.2f}%")
    print(f"frame_limit_hz = {low:.6f}")
    print(f"frame_limit_hz = {high:.6f}")
    print(f"period_error_pct = {max(errors, key=abs):.4f}")
    step, code, bit = smallest_bit_step(model["codes"])
    print(f"smallest period step for one added bit: {step:+.4f}% from code {code} with bit {bit} set "
          f"({model['codes'][code] * 1e6:.4f} to {model['codes'][code | 1 << bit] * 1e6:.4f} us)")
    print(f"bit_step_pct = {step:.6f}")


def smallest_bit_step(periods):
    """The smallest relative period step, %, from a code to that code with one more bit set."""
    if sorted(periods) != list(range(64)):
        raise ValueError("the model's periods do not cover codes 0 to 63")
    steps = [((periods[code | 1 << bit] / periods[code] - 1) * 100, code, bit)
             for code in range(64) for bit in range(6) if not code & 1 << bit]
    return min(steps)


def run_model(out, params, vdd0, temp0, film, mim):
    """Icarus: the model and the frame logic in benches/trim_search_tb.sv."""
    folder = os.path.join(out, "model")
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in
               ["model/ft_osc_model.sv", "benches/trim_search_tb.sv", "rtl/frame_logic.sv",
                "benches/clkbuf4_model.v", "benches/dlygate4sd3_model.v"]]
    binary = os.path.join(folder, "trim_search.vvp")
    compile_log = os.path.join(folder, "compile.log")
    with open(compile_log, "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-s", "trim_search_tb",
                                 "-o", binary] + sources, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed (see {compile_log})")
    run_log = os.path.join(folder, "run.log")
    with open(run_log, "w") as log:
        result = subprocess.run(["vvp", "-n", binary, f"+ft_osc_params={params}", f"+vdd={vdd0}", f"+temp={temp0}", f"+film={film!r}",
                                 f"+mim={mim}"], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    text = read(run_log)
    if result.returncode != 0 or not re.search(r"^done$", text, re.M):
        raise RuntimeError(f"the model's run did not finish (see {run_log})")
    found = {"agree": {}, "codes": {}, "grid": {}, "limits": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "agree" and len(words) == 3:
            found["agree"][int(words[1])] = float(words[2])
        elif words[0] == "code" and len(words) == 3:
            found["codes"][int(words[1])] = float(words[2])
        elif words[0] == "grid" and len(words) == 5:
            found["grid"][(float(words[1]), words[2])] = (int(words[3]), float(words[4]))
        elif words[0] == "limit" and len(words) == 6:
            found["limits"].setdefault((float(words[1]), words[2]), {})[
                f"{float(words[3]):.2f} V, {float(words[4]):g} C"] = float(words[5])
        elif words[0] in ("agree", "code", "grid", "limit"):
            raise ValueError(f"{run_log}: unreadable line {line!r}")
    if sorted(found["agree"]) != AGREEMENT_CODES or sorted(found["codes"]) != list(range(64)) or \
            len(found["grid"]) != 9 or \
            any(len(values) != 15 for values in found["limits"].values()) or len(found["limits"]) != 9:
        raise ValueError(f"{run_log}: the model's run printed too few results")
    return found


def core_run(folder, header, netlist, code, vdd, temp):
    log = run_deck(folder, "trim_model_core.sp", {"HEADER": header, "NETLIST": netlist, "VDD": vdd, "TEMP": temp,
                                                  "TRIM": trim_lines(code), "CODE": code})
    found = re.findall(r"^core_period\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{folder}: the drawn core did not settle at code {code} (see deck.log)")
    return float(found[0])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim_model: {error}")
        sys.exit(1)
