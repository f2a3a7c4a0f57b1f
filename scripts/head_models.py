#!/usr/bin/env python3
"""Row 2's and row 1's drifts of the drawn core under each of the kit's two models of the
res_high_po head, and the reference divider alone under both, written to doc/head_models.md."""

import argparse
import concurrent.futures
import difflib
import filecmp
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")
DISCRETE = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_pr", "spice",
                        "sky130_fd_pr__res_high_po.model.spice")
CONFIG = "signoff/frame_timer.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODELS = ["combined", "discrete"]

# each core bench's points as its settle lines name them: the reference first, then the two ends
BENCHES = {"core_temp": ["27", "-40", "100"], "core_supply": ["1.8", "1.7", "1.9"]}
LIMITS = {"core_temp": 2.5, "core_supply": 1.0}

# the divider deck, its instance's ports and its temperatures
DIV_DECK = os.path.join(ROOT, "scripts", "head_models_div.sp")
DIV_NETLIST = os.path.join(ROOT, "build", "xschem", "ft_vref_div.spice")
DIV_PORTS = ["vdda", "vssa", "en_a", "vref", "vpre"]
DIV_TEMPS = [-40.0, 27.0, 100.0]
DIV_SETTLE_V = 1e-6

# Heads x1.05: each res_high_po gets 20 parallel pieces in series, and is shortened by their
# body, so that only the head grows. leff = l + 0.247 in the kit's model.
HEAD_SCALE = 1.05
PIECE_LENGTH = 1.0
LEFF_OFFSET = 0.247
HIGH_PO = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to "
                   r"error|Timestep too small|no such command|Unable to open|^Undefined parameter|Could not find|"
                   r"^Too (few|many) parameters for subcircuit|unknown subckt", re.I)


class RunFailed(Exception):
    pass


def read(path):
    with open(path) as stream:
        return stream.read()


def write(path, text):
    with open(path, "w") as stream:
        stream.write(text)


def shown(path):
    return os.path.relpath(path, ROOT)


# log parsing

def printed(text, name):
    """Every value that the log prints as `name = value`; one that is not a finite number is an error."""
    values = []
    for match in re.finditer(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S*)(.*)$", text, re.M):
        if not re.fullmatch(NUMBER, match[1]) or match[2].strip():
            raise ValueError(f"{name} = {match[1]}{match[2]}: not a number")
        value = float(match[1])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {match[1]}: not finite")
        values.append(value)
    return values


def check_errors(text):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise ValueError(f"ngspice reported: {errors[0][:160]}")


def parse_core(text, points):
    """Settled periods (us) at the bench's three points and the two drifts (%) against the first.
    Each point must have its settle line, in order, and each drift must agree with the periods."""
    check_errors(text)
    settled = re.findall(r"^settle: (\S+) settled \d+ clk rises after the release", text, re.M)
    if settled != points:
        raise ValueError(f"settled points {settled or 'none'}, where {points} were expected")
    periods = printed(text, "period_us")
    drifts = printed(text, "drift_pct")
    if len(periods) != 3 or len(drifts) != 2:
        raise ValueError(f"{len(periods)} periods and {len(drifts)} drifts printed, where 3 and 2 were expected")
    if min(periods) <= 0:
        raise ValueError("a period is not positive")
    for drift, period in zip(drifts, periods[1:]):
        if abs(100 * (period / periods[0] - 1) - drift) > 1e-6:
            raise ValueError(f"drift {drift} % does not agree with the printed periods")
    return {"periods": periods, "drifts": drifts}


def parse_divider(text):
    """alpha, beta, the probe's head resistance and the settle figure at each temperature."""
    check_errors(text)
    temps = printed(text, "div_temp")
    if temps != DIV_TEMPS:
        raise ValueError(f"temperatures {temps or 'none'} printed, where {DIV_TEMPS} were expected")
    columns = {name: printed(text, name) for name in ["alpha", "beta", "head_ohm", "settle_v"]}
    for name, values in columns.items():
        if len(values) != len(DIV_TEMPS):
            raise ValueError(f"{len(values)} values of {name}, where {len(DIV_TEMPS)} were expected")
    rows = {}
    for index, temp in enumerate(temps):
        row = {name: values[index] for name, values in columns.items()}
        if not row["settle_v"] <= DIV_SETTLE_V:
            raise ValueError(f"not settled at {temp:g} C: taps moved {row['settle_v']:.3g} V over the last 10 us")
        if not (0 < row["alpha"] < 1 and 0 < row["beta"] < 1) or row["head_ohm"] <= 0:
            raise ValueError(f"implausible reading at {temp:g} C: {row}")
        rows[temp] = row
    return rows


def worst(values):
    """The value of largest magnitude; the positive one where two have the same."""
    return max(values, key=lambda value: (abs(value), value))


# the discrete head coefficients and the patched copy of the kit's combined models

def discrete_head():
    """tc1, tc2 and tnom of rhead_model in the kit's discrete res_high_po model, as written, with
    the line that gives each."""
    lines = read(DISCRETE).splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.model\s+rhead_model\s", line)]
    if len(starts) != 1:
        raise ValueError(f"{DISCRETE}: {len(starts)} rhead_model cards, where one was expected")
    found = {}
    index = starts[0]
    while True:
        for name, value in re.findall(rf"\b(tc1|tc2|tnom)\s*=\s*({NUMBER})", lines[index]):
            found[name] = (value, index + 1)
        index += 1
        if index >= len(lines) or not lines[index].startswith("+"):
            break
    if set(found) != {"tc1", "tc2", "tnom"}:
        raise ValueError(f"{DISCRETE}: rhead_model gives {sorted(found)}, not tc1, tc2 and tnom")
    return found, starts[0] + 1


def head_factor(head, temp):
    tc1, tc2, tnom = (float(head[name][0]) for name in ("tc1", "tc2", "tnom"))
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


def model_card(lines, name):
    """First and end line index of the one .model card of that name inside sky130_fd_pr__res_high_po."""
    subckt = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+sky130_fd_pr__res_high_po\s", line)]
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.model\s+{name}\s", line)]
    if len(subckt) != 1 or len(starts) != 1:
        raise ValueError(f"{len(subckt)} res_high_po subcircuits and {len(starts)} {name} cards, where one each was expected")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    ends = [index for index in range(subckt[0], len(lines)) if lines[index].startswith(".ends")]
    if not (ends and subckt[0] < starts[0] < ends[0]):
        raise ValueError(f"{name} is not inside sky130_fd_pr__res_high_po")
    return starts[0], end


def patch_models(folder, head):
    """A copy of the kit's continuous model folder in which rhead_model carries the discrete
    model's coefficients; returns the copy's path and the diff of its resistor file."""
    combined = os.path.dirname(KIT_MODELS)
    for place, _, names in os.walk(combined):
        for name in names:
            path = os.path.join(place, name)
            if path != os.path.join(KIT_MODELS, "models_resistors.spice") and name.endswith(".spice") and re.search(
                    r"^\.(model\s+rhead_model|subckt\s+sky130_fd_pr__res_high_po)\s", read(path), re.M | re.I):
                raise ValueError(f"{path} also defines the res_high_po head, which the copy does not patch")
    copy = os.path.join(folder, "kit_discrete_head", "continuous")
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(KIT_MODELS, copy)
    path = os.path.join(copy, "models_resistors.spice")
    lines = read(path).split("\n")
    start, end = model_card(lines, "rhead_model")
    if any(re.search(r"\b(tc1|tc2|tnom)\s*=", line) for line in lines[start:end]):
        raise ValueError("the kit's rhead_model already has a temperature coefficient")
    added = f"+ tc1 = {head['tc1'][0]} tc2 = {head['tc2'][0]} tnom = {head['tnom'][0]}"
    lines.insert(end, added)
    write(path, "\n".join(lines))
    return copy, check_patch(copy, added)


def check_patch(copy, added):
    """The copy differs from the kit by the one added line of rhead_model, and in nothing else."""
    names = sorted(os.listdir(KIT_MODELS))
    if sorted(os.listdir(copy)) != names:
        raise ValueError("the copy does not hold the kit's files")
    for name in names:
        if name != "models_resistors.spice" and not filecmp.cmp(os.path.join(KIT_MODELS, name),
                                                                os.path.join(copy, name), shallow=False):
            raise ValueError(f"{name} differs from the kit's")
    kit = os.path.join(KIT_MODELS, "models_resistors.spice")
    patched = os.path.join(copy, "models_resistors.spice")
    diff = list(difflib.unified_diff(read(kit).split("\n"), read(patched).split("\n"),
                                     "kit/continuous/models_resistors.spice", "copy/continuous/models_resistors.spice",
                                     n=2, lineterm=""))
    changes = [line for line in diff if line[:1] in "+-" and not line.startswith(("+++", "---"))]
    if changes != ["+" + added]:
        raise ValueError(f"the patch changed {changes}, not only rhead_model's coefficients")
    start, end = model_card(read(patched).split("\n"), "rhead_model")
    if read(patched).split("\n")[end - 1] != added:
        raise ValueError("the added line is not the last of rhead_model's card")
    return "\n".join(diff)


def point_at_copy(text, copy):
    """A signoff deck with every card that reads the kit's continuous models pointed at the copy."""
    kit = KIT_MODELS + "/"
    count = text.count(kit)
    moved = text.replace(kit, copy + "/")
    if count == 0 or KIT_MODELS in moved or f".include {copy}/models_resistors.spice" not in moved:
        raise ValueError("the deck does not read the kit's continuous models as expected")
    return moved, count


def model_header(text):
    """The model cards of a signoff deck: from after its title to its .temp card."""
    cards = []
    for line in text.split("\n")[1:]:
        if line.startswith(".temp"):
            break
        if not re.match(r"\.(param|include|option)\s", line):
            raise ValueError(f"unexpected line in the deck's header: {line!r}")
        cards.append(line)
    else:
        raise ValueError("no .temp card after the deck's models")
    if not any(line.endswith("/models_resistors.spice") for line in cards):
        raise ValueError("the deck's header reads no resistor models")
    return "\n".join(cards) + "\n"


# the divider with its heads scaled

def scale_heads(netlist):
    """A copy of the divider netlist with every res_high_po head scaled by HEAD_SCALE and every body
    unchanged. A device's head does not grow with its length, so each device gets, in series,
    1/(HEAD_SCALE - 1) parallel pieces of its own kind (each adding one head and a short body),
    and is shortened by the body that those pieces add: both bodies keep their own temperature
    coefficient, so the body stays the same at every temperature and corner."""
    pieces = round(1 / (HEAD_SCALE - 1))
    if abs(pieces * (HEAD_SCALE - 1) - 1) > 1e-9:
        raise ValueError("HEAD_SCALE - 1 must be one over a whole number")
    cut = (PIECE_LENGTH + LEFF_OFFSET) / pieces
    out, changed = [], 0
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = line.split()
        first_param = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if not words or words[0][0] not in "xX" or first_param < 2 or not HIGH_PO.fullmatch(words[first_param - 1]):
            out.append(line)
            continue
        name, nodes, model = words[0], words[1:first_param - 1], words[first_param - 1]
        params = [word.split("=", 1) for word in words[first_param:]]
        if len(nodes) != 3 or any(len(param) != 2 for param in params):
            raise ValueError(f"unexpected resistor line: {line}")
        keys = {key.lower(): value for key, value in params}
        if "l" not in keys or not re.fullmatch(NUMBER, keys["l"]):
            raise ValueError(f"{name}: no numeric length")
        if keys.get("m", "1") != "1":
            raise ValueError(f"{name}: m other than 1 is not handled")
        length = float(keys["l"]) - cut
        if length <= 0:
            raise ValueError(f"{name}: too short to carry the added pieces")
        others = " ".join(f"{key}={value}" for key, value in params if key.lower() != "l")
        inner = "hn_" + re.sub(r"\W", "_", name)
        out.append(f"{name} {nodes[0]} {inner} {nodes[2]} {model} L={length:.6g} {others}")
        out += [f"{name}_h{piece} {inner} {nodes[1]} {nodes[2]} {model} L={PIECE_LENGTH:g} {others}"
                for piece in range(pieces)]
        changed += 1
    if changed == 0:
        raise ValueError("no res_high_po device in the divider")
    return "\n".join(out), changed


def check_divider(netlist):
    match = re.search(r"^\.subckt\s+ft_vref_div\s+(.*)$", netlist, re.M)
    if not match or not re.search(r"^\.ends", netlist, re.M):
        raise ValueError(f"{shown(DIV_NETLIST)}: netlist missing or cut off (run make netlist)")
    if match[1].split() != DIV_PORTS:
        raise ValueError(f"ft_vref_div's ports are {match[1].split()}, where the deck expects {DIV_PORTS}")


# runs

def run_ngspice(folder):
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env).returncode
    if code != 0:
        raise RunFailed(f"ngspice exited {code} (see {shown(folder)}/run.log)")
    return read(os.path.join(folder, "run.log"))


def spiceinit(sim):
    path = os.path.join(sim, "spice", ".spiceinit")
    text = read(path)
    if not re.search(r"^set num_threads=1$", text, re.M):
        raise RunFailed(f"{shown(path)} does not hold ngspice to one thread")
    return text


def run_core(out, bench, corner, copy):
    """signoff's run of a core bench under the combined models, then its deck again with the
    models pointed at the copy; returns {model: parsed figures or the reason it failed}."""
    results = {}
    folder = os.path.join(out, "combined", f"{bench}.{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    sim = os.path.join(folder, "sim")
    with open(os.path.join(folder, "out.txt"), "w") as log:
        code = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", sim],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    run_dir = os.path.join(sim, "spec", bench, corner)
    try:
        if code != 0:
            raise RunFailed(f"signoff sim exited {code} (see {shown(folder)}/out.txt)")
        results["combined"] = parse_core(read(os.path.join(run_dir, "run.log")), BENCHES[bench])
        deck = read(os.path.join(run_dir, "run.sp"))
        header, init = model_header(deck), spiceinit(sim)
    except (RunFailed, ValueError, OSError) as error:
        return {model: f"combined run failed: {error}" for model in MODELS}, None

    folder = os.path.join(out, "discrete", f"{bench}.{corner}")
    try:
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        moved, count = point_at_copy(deck, copy)
        write(os.path.join(folder, "run.sp"), moved)
        for name in os.listdir(run_dir):
            if name not in ("run.sp", "run.log", "run.log.cmd"):
                shutil.copy(os.path.join(run_dir, name), folder)
        write(os.path.join(folder, ".spiceinit"), init)
        results["discrete"] = parse_core(run_ngspice(folder), BENCHES[bench])
        results["discrete"]["cards"] = count
    except (RunFailed, ValueError, OSError) as error:
        results["discrete"] = f"discrete run failed: {error}"
    return results, (header, init)


def run_divider(out, corner, model, variant, header, init, netlist):
    folder = os.path.join(out, "divider", f"{model}.{corner}.{variant}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    write(os.path.join(folder, "header.spice"), header)
    write(os.path.join(folder, "divider.spice"), netlist)
    write(os.path.join(folder, ".spiceinit"), init)
    shutil.copy(DIV_DECK, os.path.join(folder, "run.sp"))
    return parse_divider(run_ngspice(folder))


def check_probe(rows, model, head):
    """The probe's head from 27 C: unchanged under the combined models, as the discrete model's
    coefficients give under the copy. This shows which resistor file the header read."""
    for temp, row in rows.items():
        ratio = row["head_ohm"] / rows[27.0]["head_ohm"]
        expected = 1.0 if model == "combined" else head_factor(head, temp) / head_factor(head, 27.0)
        if abs(ratio / expected - 1) > 1e-6:
            raise ValueError(f"the probe's head moved {(ratio - 1) * 100:+.4f}% at {temp:g} C under the {model} "
                             f"header, where {(expected - 1) * 100:+.4f}% was expected")
        row["head_change"] = ratio - 1


def divider_results(out, corner, headers, copy, netlists, head):
    """alpha and beta at each temperature under one model, with alpha's change from 27 C and its
    sensitivity to the heads."""
    found = {}
    for model in MODELS:
        header = headers[0] if model == "combined" else point_at_copy(headers[0], copy)[0]
        try:
            drawn = run_divider(out, corner, model, "drawn", header, headers[1], netlists["drawn"])
            scaled = run_divider(out, corner, model, "heads", header, headers[1], netlists["heads"])
            check_probe(drawn, model, head)
            check_probe(scaled, model, head)
            for temp, row in drawn.items():
                row["alpha_change"] = row["alpha"] / drawn[27.0]["alpha"] - 1
                row["sensitivity"] = math.log(scaled[temp]["alpha"] / row["alpha"]) / math.log(HEAD_SCALE)
            found[model] = drawn
        except (RunFailed, ValueError, OSError) as error:
            found[model] = f"divider run failed: {error}"
    return found


# the record

def percent(value):
    return f"{value * 100:+.3f}"


def write_report(path, commit, core, divider, head, head_line, card_line, diff, pieces, changed):
    ok = lambda result: isinstance(result, dict)  # noqa: E731
    lines = ["# Row 2 under the kit's two res_high_po head models", "",
             "Generated by scripts/head_models.py (`make head-models`) from the runs listed below; do not edit "
             f"by hand. The runs were made on commit {commit}.", "",
             "The kit describes the res_high_po head in two ways. The combined models that signoff loads "
             "(libs.tech/combined/continuous/models_resistors.spice, `.model rhead_model` at line "
             f"{card_line}) give the head no temperature coefficient and keep the discrete model's only as a "
             "comment. The discrete model (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice, "
             f"line {head_line}) gives it tc1 = {head['tc1'][0]}, tc2 = {head['tc2'][0]}, tnom = "
             f"{head['tnom'][0]}. Each figure below is given under both: \"combined\" is the kit as signoff "
             "runs it, \"discrete head\" the same deck on a copy of the kit's continuous model folder whose "
             "rhead_model carries the discrete coefficients.", "",
             "## Drift of the drawn core, code 32", "",
             "Each combined figure is `signoff sim signoff/frame_timer.toml BENCH --corner CORNER --samples 0` "
             "(the drawn core as extracted, capacitance only); each discrete-head figure is that run's own "
             "deck, with its model cards pointed at the copy, run by `ngspice -b` beside its .spiceinit. "
             "Drifts are settled periods against the period at 27 C (core_temp) or 1.8 V (core_supply); "
             f"row 2 allows {LIMITS['core_temp']}%, row 1 {LIMITS['core_supply']}%.", "",
             "| head model | corner | core_temp -40 C (%) | core_temp 100 C (%) | core_supply 1.7 V (%) | "
             "core_supply 1.9 V (%) |", "|---|---|---|---|---|---|"]
    failures = []
    held = {}
    for model in MODELS:
        per_bench = {bench: [] for bench in BENCHES}
        for corner in CORNERS:
            cells = []
            for bench in BENCHES:
                result = core[bench, corner][model]
                if ok(result):
                    cells += [percent(drift / 100) for drift in result["drifts"]]
                    per_bench[bench] += [(drift, corner, end) for end, drift in enumerate(result["drifts"])]
                else:
                    cells += ["failed", "failed"]
                    failures.append(f"{bench} at {corner}, {model}: {result}")
            lines.append(f"| {model if model == 'combined' else 'discrete head'} | {corner} | " + " | ".join(cells) + " |")
        # the worst of each bench under the end where it fell
        worst_cells = []
        for bench in BENCHES:
            cells = ["", ""]
            if len(per_bench[bench]) == 2 * len(CORNERS):
                value = worst([drift for drift, _, _ in per_bench[bench]])
                corner, end = next((corner, end) for drift, corner, end in per_bench[bench] if drift == value)
                cells[end] = f"{percent(value / 100)} ({corner})"
                held[model, bench] = abs(value) <= LIMITS[bench]
            else:
                cells[0] = "not all runs"
            worst_cells += cells
        lines.append(f"| {model if model == 'combined' else 'discrete head'} | worst | " + " | ".join(worst_cells) + " |")
    lines.append("")
    for bench, row in [("core_temp", "Row 2"), ("core_supply", "Row 1")]:
        words = []
        for model in MODELS:
            name = "the combined models" if model == "combined" else "the discrete head"
            if (model, bench) in held:
                words.append(f"{'holds' if held[model, bench] else 'does NOT hold'} under {name}")
            else:
                words.append(f"is not judged under {name} (a run failed)")
        lines.append(f"{row} ({bench}, within {LIMITS[bench]}%) {words[0]} and {words[1]}.")
    lines += ["", "## Divider alone", "",
              "ft_vref_div from build/xschem/ft_vref_div.spice on vdda = 1.8 V, read 39 us after en_a rises "
              f"(scripts/head_models_div.sp); every tap has moved less than {DIV_SETTLE_V * 1e6:g} uV over the "
              "last 10 us. Each corner's rows use its models (transistors, res and cap files) as signoff wrote "
              "them for core_temp, at the three temperatures and 1.8 V. alpha = vref/vdda, beta = vpre/vdda. The "
              "sensitivity is d ln(alpha)/d ln(head), ln(alpha with the heads x1.05 / alpha)/ln(1.05). The "
              "head column is a lone res_high_po head in the same deck (from two lengths), against 27 C: it is "
              "the check that each header read the resistor file it names.", "",
              "| head model | corner | temp (C) | alpha | beta | alpha from 27 C (%) | d ln alpha / d ln head | "
              "head from 27 C (%) |", "|---|---|---|---|---|---|---|---|"]
    for model in MODELS:
        for corner in CORNERS:
            result = divider[corner][model]
            label = model if model == "combined" else "discrete head"
            if not ok(result):
                lines.append(f"| {label} | {corner} | | failed | | | | |")
                failures.append(f"divider at {corner}, {model}: {result}")
                continue
            for temp, row in result.items():
                lines.append(f"| {label} | {corner} | {temp:g} | {row['alpha']:.5f} | {row['beta']:.5f} | "
                             f"{percent(row['alpha_change'])} | {row['sensitivity']:+.4f} | "
                             f"{percent(row['head_change'])} |")
    lines += ["", "## Method", "",
              "The copy (build/head_models/kit_discrete_head/continuous) holds every file of the kit's "
              "libs.tech/combined/continuous; each but models_resistors.spice is checked byte for byte "
              "against the kit's, and that one differs by this line alone (checked on every run):", "",
              "```", diff, "```", "",
              "A discrete-head deck is signoff's run.sp with every card that reads the kit's continuous folder "
              "pointed at the copy (none left reading the kit's). The corner and rescap files stay the kit's: "
              "no file of the kit's combined folder but models_resistors.spice defines res_high_po or its "
              "rhead_model (checked on every run). The divider decks take the same cards, rewritten the same "
              "way, and their head probe must read no change from 27 C under the kit's cards and the "
              "discrete model's factor 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 under the copy's, within 1e-6, "
              "or the target fails.", "",
              "A .param after the library does not move the kit's head, and a res_high_po head does not "
              "scale with length, so the heads are scaled in a copy of the divider netlist: each of its "
              f"{changed} res_high_po devices gets, in series, {pieces} parallel pieces of its own kind, "
              f"{PIECE_LENGTH:g} um long (together one twentieth of a head and of a short body), and is "
              f"shortened by {(PIECE_LENGTH + LEFF_OFFSET) / pieces:.5f} um, the length whose body the pieces add "
              "(leff = l + 0.247 in the kit's model). Heads grow by 5% and bodies stay as they were, at every "
              "temperature and corner, since each part keeps its own model and coefficients.", "",
              "## Runs", ""]
    for bench in BENCHES:
        for corner in CORNERS:
            result = core[bench, corner]["discrete"]
            cards = f" ({result['cards']} model cards pointed at the copy)" if isinstance(result, dict) else ""
            lines.append(f"- {bench} at {corner}: build/head_models/combined/{bench}.{corner}/sim and "
                         f"build/head_models/discrete/{bench}.{corner}{cards}")
    lines.append("- divider: build/head_models/divider/MODEL.CORNER.{drawn,heads}")
    lines += ["", "## Runs that failed", ""] + ([f"- {failure}" for failure in failures] or ["- none"])
    write(path, "\n".join(lines) + "\n")
    return failures


# self-test

def self_test():
    cases = os.path.join(ROOT, "tests", "cases", "head_models")
    core = read(os.path.join(cases, "core_temp_tt.txt"))
    found = parse_core(core, BENCHES["core_temp"])
    assert [round(drift, 4) for drift in found["drifts"]] == [-0.3204, 1.2698], found
    garbled = {
        "a settle line lost": re.sub(r"^settle: -40 .*\n", "", core, flags=re.M),
        "a point misnamed": core.replace("settle: 27 ", "settle: 2x ", 1),
        "a drift not a number": core.replace("drift_pct = 1.2697934509e+00", "drift_pct = 1.26979x"),
        "a drift missing": core.replace("drift_pct = 1.2697934509e+00\n", ""),
        "an error line": core.replace("Total analysis", "Error: the clock stopped at 100\nTotal analysis"),
        "a drift that disagrees": core.replace("drift_pct = 1.2697934509e+00", "drift_pct = 1.3697934509e+00"),
        "a nan": core.replace("period_us = 8.0237500000e+00", "period_us = nan"),
    }
    divider = read(os.path.join(cases, "divider_tt.txt"))
    rows = parse_divider(divider)
    assert abs(rows[-40.0]["alpha"] / rows[27.0]["alpha"] - 1 - 0.017054) < 1e-5, rows
    garbled.update({
        "divider not settled": divider.replace("settle_v = 7.8167989859e-09", "settle_v = 2.0e-05"),
        "divider temperature lost": divider.replace("div_temp = 1.0000000000e+02\n", ""),
        "divider alpha garbled": divider.replace("alpha = 3.9379772068e-01", "alpha = 3.93797.72068e-01"),
    })
    for what, text in garbled.items():
        try:
            parse_divider(text) if what.startswith("divider") else parse_core(text, BENCHES["core_temp"])
        except ValueError:
            continue
        raise AssertionError(f"garbled log passed: {what}")
    for pair in [(-0.32, 1.27), (3.44, 2.44), (-2.6, 2.5), (1.2, -1.2)]:
        assert worst(pair) == worst(pair[::-1]) == max(pair, key=lambda value: (abs(value), value)), pair
    assert worst([-0.32, 1.27]) == 1.27 and worst([3.44, 2.44]) == 3.44 and worst([-2.6, 2.5]) == -2.6
    netlist = ("* test\n.subckt ft_vref_div vdda vssa en_a vref vpre\n"
               "XR1 a b vssa sky130_fd_pr__res_high_po_0p35 L=0.51 mult=1 m=1\n"
               "XR2 b c sky130_fd_pr__res_generic_po W=1 L=117.3 m=1\n.ends\n")
    scaled, changed = scale_heads(netlist)
    assert changed == 1 and scaled.count("sky130_fd_pr__res_high_po_0p35") == 21, scaled
    assert "XR1 a hn_XR1 vssa sky130_fd_pr__res_high_po_0p35 L=0.44765" in scaled, scaled
    for bad in [netlist.replace("m=1\nXR2", "m=2\nXR2"), netlist.replace("L=0.51", "L={lb}")]:
        try:
            scale_heads(bad)
        except ValueError:
            continue
        raise AssertionError("a resistor that cannot be scaled passed")
    head = {"tc1": ("-4.3e-4", 1), "tc2": ("12e-6", 1), "tnom": ("30.0", 1)}
    assert abs(head_factor(head, -40) - (1 + 0.0301 + 0.0588)) < 1e-12
    print("self-test passed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "head_models"), help="run folder")
    parser.add_argument("--report", default=os.path.join(ROOT, "doc", "head_models.md"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--commit", help="the commit the runs are made on, as the record names it")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args(argv)
    if args.self_test:
        self_test()
        return 0
    if not args.commit:
        parser.error("--commit is needed: the record names the commit that its runs were made on")
    if args.jobs < 1 or args.jobs > (os.cpu_count() or 1):
        parser.error("--jobs is 1 to the number of cores")
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)

    # one copy of the divider netlist for every run, taken before the first starts
    netlist = read(DIV_NETLIST)
    check_divider(netlist)
    scaled, changed = scale_heads(netlist)
    netlists = {"drawn": netlist, "heads": scaled}
    head, card = discrete_head()
    head_line = head["tc1"][1]
    copy, diff = patch_models(out, head)
    card_line = model_card(read(os.path.join(KIT_MODELS, "models_resistors.spice")).split("\n"), "rhead_model")[0] + 1
    print(f"discrete head: tc1 {head['tc1'][0]}, tc2 {head['tc2'][0]}, tnom {head['tnom'][0]} "
          f"({shown(DISCRETE) if DISCRETE.startswith(ROOT) else DISCRETE}:{head_line}); copy {shown(copy)}", flush=True)

    core, headers = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_core, out, bench, corner, copy): (bench, corner)
                   for corner in CORNERS for bench in BENCHES}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            core[bench, corner], header = future.result()
            if bench == "core_temp" and header:
                headers[corner] = header
            for model, result in core[bench, corner].items():
                text = (", ".join(f"{percent(drift / 100)}%" for drift in result["drifts"]) if isinstance(result, dict)
                        else result)
                print(f"{bench} {corner} {model}: {text}", flush=True)
        divider = {}
        futures = {pool.submit(divider_results, out, corner, headers[corner], copy, netlists, head): corner
                   for corner in CORNERS if corner in headers}
        for future in concurrent.futures.as_completed(futures):
            divider[futures[future]] = future.result()
    for corner in CORNERS:
        divider.setdefault(corner, {model: "no core_temp header at this corner" for model in MODELS})
        for model, result in divider[corner].items():
            text = (", ".join(f"{temp:g} C alpha {row['alpha']:.5f} ({percent(row['alpha_change'])}%)"
                              for temp, row in result.items()) if isinstance(result, dict) else result)
            print(f"divider {corner} {model}: {text}", flush=True)

    failures = write_report(args.report, args.commit, core, divider, head, head_line, card_line, diff,
                            round(1 / (HEAD_SCALE - 1)), changed)
    print(f"wrote {args.report}")
    for failure in failures:
        print(f"FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
