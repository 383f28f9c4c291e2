#!/usr/bin/env python3
# =============================================================================
#  convert_bench.py   trimmed whole converter on 8 DC levels
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import benchrun
import extract
import model_bench
import trim

ROOT = benchrun.ROOT
LSB  = 1.6 / 1024

# decks of each variant; the 12-bit model comes later, so it has no agreement run
VARIANTS = {
    10: {"levels": "benches/convert.tpl", "trim": "benches/convert_trim.tpl",
         "noise": "benches/cmpnoise.sp", "agreement": True},
    12: {"levels": "benches/convert12.tpl", "trim": "benches/convert12_trim.tpl",
         "noise": "benches/cmpnoise12.sp", "agreement": False},
}

# near-edge levels of the 12-bit deck at slow_cold, in LSB of 12 bits at the
# comparator about the trimmed trip point: residues of +0.05 and -0.05 LSB
# at D1 and of about +0.05 LSB at D12, divided by a code gain of about 1.06
EDGE_LSB  = (0.05, -0.05, 1.05)
EDGE_GAIN = 1.06

# clock of the trim session
CLOCK_START = 1e-6          # first rising edge of CLK in the frame
EDGE        = 2e-9
TRACK       = 2.998e-6      # the product's track phase
SLOT_START  = CLOCK_START + 100e-9
SLOTS       = 150
MARGIN      = 40e-9         # beyond the first decision, for small residues and noise

CALIBRATION = """
.control
set num_threads=1
alter vt5 dc={vdd}
save xadc.ready
tran 20n {stop}
meas tran d1_fall when v(xadc.ready)={half} fall=1 td={sampling}
let d1_ns = (d1_fall - {sampling})*1e9
print d1_ns
.endc
"""


def first_decision(body, folder, header, netlist, vdd):
    """Time from the sampling instant to READY falling after D1, at code 32 and zero input."""
    sampling = CLOCK_START + EDGE + TRACK
    text = body + CALIBRATION.format(vdd=vdd, half=vdd / 2, sampling=f"{sampling:.9g}",
                                     stop=f"{sampling + 0.6e-6:.9g}")
    return benchrun.figure(benchrun.run("convert_d1", text, folder, header, netlist), "d1_ns") * 1e-9


def session_body(template, circuit, noise, window):
    return benchrun.body(os.path.join(ROOT, template),
                         {"NOISE_PWL": noise, "CIRCUIT": circuit, "TRACK": f"{TRACK:.6g}",
                          "PERIOD": f"{TRACK + window + 2 * EDGE:.9g}"})


def main():
    parser = argparse.ArgumentParser(description="Trims the whole converter and converts 8 DC levels.")
    parser.add_argument("--bits", type=int, choices=sorted(VARIANTS), default=10)
    arguments = parser.parse_args()
    variant = VARIANTS[arguments.bits]
    lsb = 1.6 / 2 ** arguments.bits

    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.2)
    circuit = benchrun.circuit(folder)

    # noise estimate of this corner
    noise_text = benchrun.run("cmpnoise", benchrun.body(os.path.join(ROOT, variant["noise"]), {}),
                              folder, header, netlist)
    noise_uv = benchrun.figure(noise_text, "noise_uv_rms")
    print(f"noise_uv_rms = {noise_uv:.6g}")

    # production trim in one session of the whole converter
    # Each conversion of the session ends soon after D1, which is all the
    # trim reads, so the window is set from one conversion at this corner.
    # The deck holds the converter in the same instance order as the level
    # decks, so a seed draws the same devices in both.
    window = first_decision(session_body(variant["trim"], circuit, "0", 1e-6), folder, header, netlist,
                            vdd) + MARGIN
    print(f"trim_window_ns = {window * 1e9:.1f}")
    period = TRACK + window + 2 * EDGE
    noise = benchrun.noise_pwl(noise_uv, period, SLOT_START + 10e-9, SLOTS, seed, ramp=10e-9)
    deck = benchrun.deck_text("convert trim session", session_body(variant["trim"], circuit, noise, window),
                              header, netlist)
    sampling = CLOCK_START + EDGE + TRACK
    reader = trim.ReadyReader("xadc.ready", "xadc.dec", sampling - SLOT_START, window, vdd / 2)
    session = trim.Session(deck, folder, SLOT_START, period, SLOTS, 20e-9, reader,
                           ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"], "voff", vdd)
    try:
        result = trim.run(session, count=3, resolution=200, span=25600, untrimmed_count=1,
                          near_span=1600)
    except trim.TrimError as error:
        raise benchrun.BenchError(f"trim: {error}") from None
    code = result["trim_code"]

    # levels with the chosen code, in one deck
    fields = {f"T{bit}": (code >> bit) & 1 for bit in range(6)}
    fields["CIRCUIT"] = circuit
    if arguments.bits == 12:
        edges = os.environ.get("SIGNOFF_CORNER") == "slow_cold"
        trip = result["residual_mv"] * 1e-3
        for index, residue in enumerate(EDGE_LSB):
            fields[f"N{index}"] = f"{trip + residue * lsb / EDGE_GAIN:.9g}"
        fields["COUNT"] = 11 if edges else 8
        fields["STOP"] = "110.9u" if edges else "80.9u"
    output = benchrun.run("convert", benchrun.body(os.path.join(ROOT, variant["levels"]), fields),
                          folder, header, netlist)
    pairs = re.findall(r"^level_(\d) = (\S+) code (\d+)\s*$", output, re.MULTILINE)
    if len(pairs) != 8 or sorted(int(index) for index, _, _ in pairs) != list(range(8)):
        raise benchrun.BenchError(f"expected 8 level lines, found {len(pairs)}")
    pairs.sort(key=lambda pair: int(pair[0]))
    levels = os.path.join(folder, "levels.txt")
    with open(levels, "w") as handle:
        for _, level, code_read in pairs:
            handle.write(f"{level} {code_read}\n")
            print(f"# level {float(level):9.2f} LSB  code {code_read}")
    print(f"code_lowest_level = {pairs[0][2]}")
    print(f"code_highest_level = {pairs[-1][2]}")
    for index, level, code_read in re.findall(r"^edge_(\d+) = (\S+) code (\d+)\s*$", output, re.MULTILINE):
        print(f"# near-edge level {float(level):9.3f} LSB  code {code_read}")

    fit = subprocess.run(["tclsh", os.path.join(ROOT, "scripts/measure.tcl"), "linefit", levels,
                          "-bits", str(arguments.bits)],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stderr.write(fit.stderr)
    if fit.returncode != 0:
        raise benchrun.BenchError("line fit failed")
    sys.stdout.write(fit.stdout)

    if not variant["agreement"]:
        print(f"margin_us = {benchrun.figure(output, 'margin_us'):.6g}")
        print(f"sim_retries = {benchrun.retries + result['sim_retries']}")
        return

    # model on the same levels
    levels_v = [float(level) * LSB for _, level, _ in pairs]
    codes = [int(code_read) for _, _, code_read in pairs]
    model_codes, model_gain, reading, figures = agreement(folder, header, netlist, seed, noise_uv, code,
                                                          levels_v)
    for level, code_read, code_model in zip(levels_v, codes, model_codes):
        print(f"# level {level * 1e3:8.3f} mV  transistor code {code_read}  model code {code_model}")
    print(f"model_offset_untrimmed_mv = {reading['offset_untrimmed_mv']:.4f}")
    print(f"model_residual_mv = {reading['residual_mv']:.4f}")
    print(f"model_trim_step_mv = {reading['step_mv']:.4f}")
    print(f"model_step_code = {figures['code']}")
    fit_gain = benchrun.figure(fit.stdout, "fit_gain")
    print(f"model_error_lsb = {max(abs(a - b) for a, b in zip(codes, model_codes))}")
    print(f"model_gain = {model_gain:.5f}")
    print(f"model_gain_error_pct = {(model_gain / fit_gain - 1) * 100:.4f}")
    print(f"sim_retries = {benchrun.retries + result['sim_retries'] + figures['retries']}")


def agreement(folder, header, netlist, seed, noise_uv, chosen, levels):
    """Model codes and line-fit gain on the levels, and the offsets that the trim would read on it.

    The model takes every parameter from its own extraction, with the
    bisection made at this run's trim code, so only that code passes from
    the trim. The extraction works in a folder of its own, since its offset
    session would overwrite the trim session's deck and log.
    """
    place = os.path.join(folder, "extract")
    os.makedirs(place, exist_ok=True)
    params, figures = extract.extract(place, header, netlist, seed, noise_uv=noise_uv, chosen=chosen)
    path = os.path.join(folder, "model_params.txt")
    extract.write(path, params, ["trim_code from the production trim of this convert run",
                                 "noise_v is a .noise estimate of the comparator (cmpnoise deck)"])

    inputs = os.path.join(folder, "model_inputs.txt")
    with open(inputs, "w") as handle:
        handle.writelines(f"{level:.9f}\n" for level in levels)
    model_codes = model_bench.run_model(path, inputs, os.path.join(folder, "model_codes.txt"), folder)
    pairs = os.path.join(folder, "model_levels.txt")
    with open(pairs, "w") as handle:
        handle.writelines(f"{level / LSB:.6f} {code}\n" for level, code in zip(levels, model_codes))
    fit = subprocess.run(["tclsh", os.path.join(ROOT, "scripts/measure.tcl"), "linefit", pairs],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stderr.write(fit.stderr)
    if fit.returncode != 0:
        raise benchrun.BenchError("line fit of the model codes failed")
    reading = extract.input_offsets(params, chosen)
    return model_codes, benchrun.figure(fit.stdout, "fit_gain"), reading, figures


if __name__ == "__main__":
    benchrun.main_guard(main)
