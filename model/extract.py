#!/usr/bin/env python3
# =============================================================================
#  extract.py   model parameters from block simulations
# =============================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun
import trim

ROOT = benchrun.ROOT
HERE = os.path.dirname(os.path.abspath(__file__))

# front-end deck timing
EDGE        = 2e-9
TRACK       = 300e-9      # about 30 time constants of the sampler and array
HOLD        = 100e-9
LEVELS      = [-0.72 + 0.24 * index for index in range(7)]
STEP_SAMPLE = 300e-9      # sampling instant of the step slot
STEP_BEFORE = 400e-9
STEP_OPEN   = 410e-9      # VCM switch of the moved group opens
STEP_MOVE   = 420e-9      # moved group to VRB (P) and VRT (N)
STEP_AFTER  = 600e-9
STEP_BACK   = 610e-9
STEP_CLOSE  = 620e-9
LEVEL_START = 630e-9
ENABLE_WAIT = 100e-9
ENABLE_HIGH = 1.5e-6        # an upper bound; the run stops at the second decision
MOVED_GROUP = 5

# offset session, timed as the trim bench
SAMPLE        = 100e-9
SESSION_START = 200e-9
LOW           = 25e-9
HIGH          = 40e-9
PERIOD        = LOW + HIGH + 2 * EDGE
SESSION_SLOTS = 60
RESOLUTION    = 100.0       # uV on the C8 bottom plate, about 47 uV on the top plate
SPAN          = 25600.0     # uV each side
WIDE_SPAN     = 102400.0
NEAR_SPAN     = 3200.0
STEP_GUESS    = 0.8         # mV a code at the top plate, to pick the second code

GROUPS = range(8, -1, -1)

NAMES = ([f"cap_p_{group}" for group in GROUPS] + [f"cap_n_{group}" for group in GROUPS]
         + ["parasitic_p", "parasitic_n", "vrt", "vcm", "vrb",
            "frontend_gain", "frontend_offset_v", "frontend_cubic",
            "comparator_offset_v", "trim_step_v", "trim_code", "noise_v",
            "temperature_k", "seed", "settle_s", "decide_s"])


class ExtractError(benchrun.BenchError):
    pass


# =============================================================================
#  Arithmetic
# =============================================================================

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ExtractError("singular least-squares system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def fit_cubic(inputs, outputs):
    """Least squares of output = gain*input + offset + cubic*input^3: (gain, offset, cubic)."""
    if len(inputs) != len(outputs):
        raise ExtractError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(set(inputs)) < 4:
        raise ExtractError("the cubic fit needs at least four distinct levels")
    basis = [[1.0, x, x ** 3] for x in inputs]
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * y for row, y in zip(basis, outputs)) for i in range(3)]
    offset, gain, cubic = solve(matrix, vector)
    return gain, offset, cubic


def total_load(moved_cap, plate_step, top_step):
    """Whole top-plate capacitance from the top-plate step of one moved group."""
    if moved_cap <= 0:
        raise ExtractError(f"moved group capacitance {moved_cap:g} F is not positive")
    if abs(plate_step) < 1e-3:
        raise ExtractError(f"the bottom plate moved only {plate_step * 1e3:.3g} mV")
    if top_step == 0 or (top_step > 0) != (plate_step > 0):
        raise ExtractError(f"top-plate step {top_step:g} V does not follow the plate step {plate_step:g} V")
    return moved_cap * plate_step / top_step


def parasitic(moved_cap, plate_step, top_step, groups_cap):
    """Top-plate capacitance beyond the array's own groups."""
    return total_load(moved_cap, plate_step, top_step) - groups_cap


def second_code(offset_mv, chosen=None):
    """Second code of the bisection, at least one from 32.

    A caller that has trimmed the converter passes its chosen code, which is
    taken unless it is 32. Otherwise the code lies near the trimmed balance
    for an offset in mV at the top plate.
    """
    if chosen is not None:
        if not isinstance(chosen, int) or isinstance(chosen, bool) or not 0 <= chosen <= trim.TOP:
            raise ExtractError(f"trim code {chosen!r} is not a code from 0 to {trim.TOP}")
        if chosen != trim.MIDDLE:
            return chosen
    code = trim.MIDDLE + int(round(offset_mv / STEP_GUESS))
    if code == trim.MIDDLE:
        code += 1
    return max(1, min(trim.TOP - 1, code))


# =============================================================================
#  Netlists
# =============================================================================

def header_values(header):
    """Temperature and .param values of the sign-off header."""
    values = {}
    with open(header) as handle:
        for line in handle:
            match = re.match(r"^\.temp\s+(\S+)", line, re.IGNORECASE)
            if match:
                values["temp"] = float(match.group(1))
            match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    for name in ("temp", "vdd", "vddd", "vrt", "vcm", "vrb"):
        if name not in values:
            raise ExtractError(f"{header}: no {name}")
    return values


def array_units(netlist):
    """Unit instances of cassar_cdac, by the bottom-plate port that each one takes."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+cassar_cdac\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise ExtractError(f"{netlist}: no cassar_cdac")
    ports = match.group(1).split()
    if ports[:1] != ["TOP"] or ports[1:10] != [f"B{group}" for group in GROUPS]:
        raise ExtractError(f"cassar_cdac ports are {' '.join(ports)}")
    units = {group: [] for group in GROUPS}
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "cap_cmim" not in [f.lower() for f in fields]:
            continue
        if fields[1] != "TOP" or not re.fullmatch(r"B[0-8]", fields[2]):
            raise ExtractError(f"cassar_cdac unit not between TOP and a group: {line.strip()}")
        units[int(fields[2][1])].append(fields[0].lower())
    if sum(len(names) for names in units.values()) == 0:
        raise ExtractError("cassar_cdac holds no cap_cmim unit")
    return units


def subcircuit(folder, name, dropped):
    """The top level as NAME, without the instances that dropped matches, in the run folder.

    The kept instances stay in the top level's order, so a seed draws the
    same mismatch for them as in the converter decks.
    """
    with open(os.path.join(ROOT, "circuit/cassar.spice")) as handle:
        lines = handle.read().splitlines()
    kept, skipping, found = [], False, {"include": 0, "subckt": 0, "sar": 0, "ends": 0}
    for line in lines:
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if re.match(r"^\.include\s+sar\.spice", line, re.IGNORECASE):
            found["include"] += 1
            continue
        instance = re.match(r"^(x\w+)\s", line, re.IGNORECASE)
        if instance and re.fullmatch(dropped, instance.group(1), re.IGNORECASE):
            found["sar"] += instance.group(1).lower() == "xsar"
            skipping = True
            continue
        if re.match(r"^\.subckt\s+cassar\s", line, re.IGNORECASE):
            found["subckt"] += 1
            line = re.sub(r"^\.subckt\s+cassar\s", f".subckt {name} ", line, flags=re.IGNORECASE)
        if re.match(r"^\.ends\s+cassar\s*$", line, re.IGNORECASE):
            found["ends"] += 1
            line = f".ends {name}"
        kept.append(line)
    wrong = [key for key, count in found.items() if count != 1]
    if wrong:
        raise ExtractError("circuit/cassar.spice: expected one each of " + ", ".join(wrong))
    with open(os.path.join(folder, name + ".spice"), "w") as handle:
        handle.write(f"* circuit/cassar.spice without {dropped}, written by model/extract.py\n")
        handle.write("\n".join(kept) + "\n")


def static_gates(vddd, moving=()):
    """Sources that hold every driver at VCM; groups in moving keep only their idle switches."""
    lines = []
    for group in GROUPS:
        lines.append(f"vupn{group} xfe.upn{group} 0 {vddd:.6g}")
        if group > 0:
            lines.append(f"vup{group} xfe.up{group} 0 0")
        if group in moving:
            continue
        lines.append(f"vdn{group} xfe.dn{group} 0 0")
        lines.append(f"vmid{group} xfe.mid{group} 0 {vddd:.6g}")
        if group > 0:
            lines.append(f"vdnn{group} xfe.dnn{group} 0 {vddd:.6g}")
    return "\n".join(lines)


def pwl(points):
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return "pwl(" + text + ")"


def capacitance_commands(units):
    lines = []
    for side, array in (("p", "xarp"), ("n", "xarn")):
        for group in GROUPS:
            name = f"cap_{side}_{group}"
            lines.append(f"let {name} = 0")
            for unit in units[group]:
                lines.append(f"let {name} = {name} + @c.xfe.{array}.{unit}.c1[capacitance]")
            lines.append(f"print {name}")
    return "\n".join(lines)


# =============================================================================
#  Front-end deck
# =============================================================================

STEP_NAMES = ("top_p_before", "top_n_before", "plate_p_before", "plate_n_before",
              "top_p_after", "top_n_after", "plate_p_after", "plate_n_after")
TIMING_NAMES = ("enable_rise", "clock_rise_1", "ready_rise", "ready_fall", "clock_rise_2")


def step_readings(prefix):
    lines = []
    for name in STEP_NAMES:
        node = {"top_p": "xfe.topp", "top_n": "xfe.topn", "plate_p": f"xfe.bp{MOVED_GROUP}",
                "plate_n": f"xfe.bn{MOVED_GROUP}"}[
            name.rsplit("_", 1)[0]]
        at = STEP_BEFORE if name.endswith("before") else STEP_AFTER
        lines.append(f"meas tran {prefix}{name} find v({node}) at={at:.6g}")
    return lines


def frontend_deck(units, values):
    """Fields of frontend.tpl: sources, readings and stop times."""
    vddd, half = values["vddd"], values["vddd"] / 2
    clock = [(0, vddd), (STEP_SAMPLE, vddd), (STEP_SAMPLE + EDGE, 0),
             (LEVEL_START, 0), (LEVEL_START + EDGE, vddd)]
    levels = [(0, 0.0)]
    readings = ["let held = v(xfe.topp) - v(xfe.topn)"] + step_readings("")
    for index, level in enumerate(LEVELS):
        rise = LEVEL_START + index * (TRACK + HOLD)
        fall = rise + TRACK
        levels += [(rise, LEVELS[index - 1] if index else 0.0), (rise + EDGE, level)]
        if index:
            clock += [(rise, 0), (rise + EDGE, vddd)]
        clock += [(fall, vddd), (fall + EDGE, 0)]
        readings.append(f"meas tran held_{index} find held at={fall + HOLD - 10e-9:.6g}")

    # loop timing on the last level, two decisions
    enable_rise = LEVEL_START + len(LEVELS) * (TRACK + HOLD) - HOLD + ENABLE_WAIT
    enable_fall = enable_rise + ENABLE_HIGH
    enable = [(0, 0), (enable_rise, 0), (enable_rise + EDGE, vddd), (enable_fall, vddd),
              (enable_fall + EDGE, 0)]
    td = f"td={enable_rise:.6g}"
    readings += [
        f"meas tran enable_rise when v(xfe.en)={half:.6g} rise=1 {td}",
        f"meas tran clock_rise_1 when v(xfe.clkc)={half:.6g} rise=1 {td}",
        f"meas tran ready_rise when v(xfe.ready)={half:.6g} rise=1 {td}",
        f"meas tran ready_fall when v(xfe.ready)={half:.6g} fall=1 {td}",
        f"meas tran clock_rise_2 when v(xfe.clkc)={half:.6g} rise=2 {td}",
    ]

    # The run stops at the second rise of the comparator clock, since the
    # loop cycles for as long as EN is high.
    stops = "\n".join([
        f"stop when time > {enable_rise:.6g}",
        f"tran 5n {enable_fall + 20e-9:.6g}",
        "delete all", f"stop when v(xfe.ready) > {half:.6g}", "resume",
        "delete all", f"stop when v(xfe.ready) < {half:.6g}", "resume",
        "delete all", f"stop when v(xfe.clkc) > {half:.6g}", "resume", "delete all",
    ])
    held = step_readings("eval_") + [f"meas tran eval_clock find v(xfe.clkc) at={STEP_BEFORE:.6g}"]

    move = [(0, 0), (STEP_OPEN, 0), (STEP_OPEN + EDGE, vddd), (STEP_CLOSE, vddd), (STEP_CLOSE + EDGE, 0)]
    swap = [(0, vddd), (STEP_MOVE, vddd), (STEP_MOVE + EDGE, 0), (STEP_BACK, 0), (STEP_BACK + EDGE, vddd)]
    return {
        "LEVELS": pwl(levels), "CLOCK": pwl(clock), "ENABLE": pwl(enable),
        "MOVE": pwl(move), "SWAP": pwl(swap),
        "GATES": static_gates(vddd, moving=(MOVED_GROUP,)),
        "CAPACITANCES": capacitance_commands(units),
        "MOVED": str(MOVED_GROUP), "RUN": stops, "READINGS": "\n".join(readings), "VDDD": f"{vddd:.6g}",
        "STEP_STOP": f"{STEP_AFTER + 5e-9:.6g}", "HELD_READINGS": "\n".join(held),
    }


def run_frontend(folder, header, netlist, units, values):
    subcircuit(folder, "cassar_frontend", r"xsar")
    fields = frontend_deck(units, values)
    fields["CIRCUIT"] = folder
    output = benchrun.run("frontend", benchrun.body(os.path.join(HERE, "frontend.tpl"), fields),
                          folder, header, netlist)
    return frontend_readings(output)


def frontend_readings(output):
    """Every reading of the front-end deck; a missing, repeated or garbled one fails."""
    names = ([f"cap_{side}_{group}" for side in "pn" for group in GROUPS]
             + [f"held_{index}" for index in range(len(LEVELS))]
             + [f"{prefix}{name}" for prefix in ("", "eval_") for name in STEP_NAMES]
             + list(TIMING_NAMES) + ["eval_clock"])
    return {name: benchrun.figure(output, name) for name in names}


def frontend_figures(read, values):
    """Weights, loads, front-end fit and timing from the front-end deck's readings."""
    result = {}
    caps = {f"cap_{side}_{group}": read[f"cap_{side}_{group}"] for side in "pn" for group in GROUPS}
    result.update(caps)
    groups_p = sum(caps[f"cap_p_{group}"] for group in GROUPS)
    groups_n = sum(caps[f"cap_n_{group}"] for group in GROUPS)

    # top-plate load in reset and in the held evaluation
    loads = {}
    for state, prefix in (("reset", ""), ("evaluation", "eval_")):
        for side, groups in (("p", groups_p), ("n", groups_n)):
            plate = read[f"{prefix}plate_{side}_after"] - read[f"{prefix}plate_{side}_before"]
            top = read[f"{prefix}top_{side}_after"] - read[f"{prefix}top_{side}_before"]
            loads[state, side] = total_load(caps[f"cap_{side}_{MOVED_GROUP}"], plate, top)
    if read["eval_clock"] < values["vdd"] / 2:
        raise ExtractError("the comparator clock was low in the held evaluation")
    result["parasitic_p"] = loads["evaluation", "p"] - groups_p
    result["parasitic_n"] = loads["evaluation", "n"] - groups_n
    result["parasitic_reset_p"] = loads["reset", "p"] - groups_p
    result["parasitic_reset_n"] = loads["reset", "n"] - groups_n

    # The held difference is read in reset, where the moves are made. The
    # comparator integrates on the same charge over a larger load, so the
    # model's sampled difference is scaled by the ratio of the two loads.
    held = [read[f"held_{index}"] for index in range(len(LEVELS))]
    gain, offset, cubic = fit_cubic(LEVELS, held)
    ratio = 0.5 * (loads["reset", "p"] / loads["evaluation", "p"]
                   + loads["reset", "n"] / loads["evaluation", "n"])
    result["sampled_gain"] = gain
    result["load_ratio"] = ratio
    result["frontend_gain"] = gain * ratio
    result["frontend_offset_v"] = offset * ratio
    result["frontend_cubic"] = cubic * ratio
    result["fit_residual_v"] = max(abs(y - (gain * x + offset + cubic * x ** 3))
                                   for x, y in zip(LEVELS, held))

    # loop timing
    result["settle_s"] = read["clock_rise_2"] - read["ready_fall"]
    result["settle_enable_s"] = read["clock_rise_1"] - read["enable_rise"]
    result["decide_s"] = read["ready_rise"] - read["clock_rise_1"]
    for name in ("settle_s", "settle_enable_s", "decide_s"):
        if not 0 < result[name] < 2e-6:
            raise ExtractError(f"{name} of {result[name]:g} s is out of range")
    return result


# =============================================================================
#  Offset bisection
# =============================================================================

def offsets(folder, header, netlist, values, front, chosen=None):
    """Trip point in V of TOPP - TOPN at code 32 and at a second code.

    The bisection moves the P side's C8 bottom plate, so the top-plate
    difference is the sampled offset plus C8 times the plate offset over the
    P side's load. The plate offset at which the decision turns to 1 is
    minus trim.py's offset.
    """
    subcircuit(folder, "cassar_offset", r"xsar|xrdy|xd[pn]\d")
    fields = {"CIRCUIT": folder, "SAMPLE": f"{SAMPLE:.6g}", "SAMPLE_END": f"{SAMPLE + EDGE:.6g}",
              "RISE": f"{SESSION_START + LOW:.6g}", "HIGH": f"{HIGH:.6g}", "PERIOD": f"{PERIOD:.6g}"}
    deck = benchrun.deck_text("offset session", benchrun.body(os.path.join(HERE, "offset.tpl"), fields),
                              header, netlist)
    reader = trim.ClockedReader("xfe.outp", "xfe.outn", "xfe.dec", LOW + EDGE + HIGH - 1e-9, values["vdd"] / 2)
    session = trim.Session(deck, folder, SESSION_START, PERIOD, SESSION_SLOTS, 0.5e-9, reader,
                           ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"], "voff", values["vdd"])
    load = front["cap_p_8"] / (sum(front[f"cap_p_{group}"] for group in GROUPS) + front["parasitic_p"])

    def trip(offset_mv):
        return front["frontend_offset_v"] - load * offset_mv * 1e-3

    try:
        voter = trim.Voter(session, count=1)
        try:
            middle = trim.offset(voter, trim.MIDDLE, RESOLUTION, SPAN)
        except trim.BeyondSpan:
            middle = trim.offset(voter, trim.MIDDLE, RESOLUTION, WIDE_SPAN)
        code = second_code(-trip(middle) * 1e3, chosen)
        try:
            near = trim.offset(voter, code, RESOLUTION, NEAR_SPAN)
        except trim.BeyondSpan:
            near = trim.offset(voter, code, RESOLUTION, WIDE_SPAN)
    except trim.TrimError as error:
        raise ExtractError(f"offset bisection: {error}") from None
    finally:
        session.close()
    return {"trip_middle_v": trip(middle), "code": code, "trip_code_v": trip(near),
            "decisions": session.decisions, "timeouts": voter.timeouts, "retries": session.retries}


# =============================================================================
#  Parameters
# =============================================================================

def comparator_figures(bisection):
    """Trip point at code 32 and trim step as the model takes them.

    The model's trip point at code k is comparator_offset_v - (k - 32)*trim_step_v.
    """
    return {"comparator_offset_v": bisection["trip_middle_v"],
            "trim_step_v": (bisection["trip_middle_v"] - bisection["trip_code_v"])
                           / (bisection["code"] - trim.MIDDLE)}


def input_offsets(params, code):
    """Offsets in mV that the production trim would read on the model, and its step.

    They are referred to the converter's input with trim.py's sign, so the
    decision turns to 1 as the input rises through minus the offset. The
    step is the offset at code c less the offset at c+1.
    """
    names = ("frontend_gain", "frontend_offset_v", "comparator_offset_v", "trim_step_v")
    missing = [name for name in names if name not in params]
    if missing:
        raise ExtractError("parameters missing: " + ", ".join(missing))
    gain, front, middle, step = (params[name] for name in names)
    for name in names:
        if not isinstance(params[name], (int, float)) or not math.isfinite(params[name]):
            raise ExtractError(f"{name} is not a finite number: {params[name]!r}")
    if gain <= 0:
        raise ExtractError(f"front-end gain {gain:g} is not positive")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= trim.TOP:
        raise ExtractError(f"trim code {code!r} is not a code from 0 to {trim.TOP}")

    def offset_mv(k):
        return (front - (middle - (k - trim.MIDDLE) * step)) / gain * 1e3

    return {"offset_untrimmed_mv": offset_mv(trim.MIDDLE), "residual_mv": offset_mv(code),
            "step_mv": -step / gain * 1e3}


def write(path, params, notes=()):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ExtractError("parameters missing: " + ", ".join(missing))
    with open(path, "w") as handle:
        handle.write("# cassar model parameters, written by model/extract.py\n")
        for note in notes:
            handle.write(f"# {note}\n")
        for name in NAMES:
            value = params[name]
            text = f"{value:d}" if isinstance(value, int) else f"{value:.9g}"
            handle.write(f"{name:<20} = {text}\n")


def read(path):
    """A parameter file back into a dictionary; an unknown or missing name fails."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
            if not match:
                raise ExtractError(f"{path}:{number}: cannot read '{line}'")
            name, text = match.groups()
            if name not in NAMES:
                raise ExtractError(f"{path}:{number}: unknown parameter {name}")
            try:
                params[name] = float(text)
            except ValueError:
                raise ExtractError(f"{path}:{number}: {name} is not a number: {text}") from None
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ExtractError(f"{path}: parameters missing: " + ", ".join(missing))
    return params


def extract(folder, header, netlist, seed, noise_uv=None, chosen=None):
    """Every parameter of the model at the run's corner and seed, and the figures behind them.

    A caller with its own noise estimate passes it. A caller that has trimmed
    the converter passes its chosen code, which the bisection then measures
    and the model takes; the model otherwise picks its own code.
    """
    values = header_values(header)
    units = array_units(netlist)
    front = frontend_figures(run_frontend(folder, header, netlist, units, values), values)
    bisection = offsets(folder, header, netlist, values, front, chosen)

    if noise_uv is None:
        noise_text = benchrun.run("cmpnoise", benchrun.body(os.path.join(ROOT, "benches/cmpnoise.sp"), {}),
                                  folder, header, netlist)
        noise_uv = benchrun.figure(noise_text, "noise_uv_rms")

    params = {name: front[name] for name in front if name in NAMES}
    params.update(comparator_figures(bisection))
    params.update({"vrt": values["vrt"], "vcm": values["vcm"], "vrb": values["vrb"],
                   "trim_code": -1 if chosen is None else chosen, "noise_v": noise_uv * 1e-6,
                   "temperature_k": values["temp"] + 273.15, "seed": int(seed)})
    figures = dict(front)
    figures.update(bisection)
    figures["noise_uv_rms"] = noise_uv
    return params, figures


def main():
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    params, figures = extract(folder, header, netlist, seed)
    write(os.path.join(folder, "params.txt"), params)
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.9g}")


if __name__ == "__main__":
    benchrun.main_guard(main)
