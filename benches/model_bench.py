#!/usr/bin/env python3
# =============================================================================
#  model_bench.py   model record from the block parameters of this run
# =============================================================================

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import benchrun
import extract

ROOT = benchrun.ROOT
MODEL = os.path.join(ROOT, "build/model/cassar_model.vvp")

# record
SAMPLES   = 1024
RATE      = 100e3
TONE      = 21.00e3
AMPLITUDE = 0.8 * 10 ** (-1 / 20)     # -1 dBFS of the 1.6 Vpp differential full scale
PHASE     = 0.3                       # rad; puts no sample at zero


def sine_inputs(count=SAMPLES, amplitude=AMPLITUDE, tone=TONE, rate=RATE, phase=PHASE):
    return [amplitude * math.sin(2 * math.pi * tone * index / rate + phase) for index in range(count)]


def run_model(params, inputs, codes, folder):
    """Codes of the model for one input a line; a harness failure fails."""
    if not os.path.isfile(MODEL):
        raise benchrun.BenchError(f"{MODEL} is missing: run make model")
    result = subprocess.run(["vvp", "-n", MODEL, f"+params={params}", f"+inputs={inputs}",
                             f"+codes={codes}"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout)
    with open(inputs) as handle:
        expected = sum(1 for line in handle if line.strip())
    count = re.findall(r"^conversions = (\d+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or count != [str(expected)]:
        raise benchrun.BenchError(f"model run failed (exit {result.returncode}); see {folder}/model.log")
    with open(codes) as handle:
        values = [int(line) for line in handle if line.strip()]
    if len(values) != expected:
        raise benchrun.BenchError(f"model wrote {len(values)} codes for {expected} inputs")
    return values


def main():
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # block parameters of this corner and seed
    params, figures = extract.extract(folder, header, netlist, seed)
    params_path = os.path.join(folder, "params.txt")
    extract.write(params_path, params, [
        "noise_v is a .noise estimate of the comparator (cmpnoise deck), not a transient noise figure"])

    # record
    inputs = os.path.join(folder, "inputs.txt")
    with open(inputs, "w") as handle:
        for level in sine_inputs():
            handle.write(f"{level:.9f}\n")
    codes = os.path.join(folder, "codes.txt")
    run_model(params_path, inputs, codes, folder)
    spectrum = subprocess.run(["tclsh", os.path.join(ROOT, "scripts/measure.tcl"), "sndr", codes,
                               "-n", str(SAMPLES), "-fs", f"{RATE:g}", "-fin", f"{TONE:g}", "-mode", "window"],
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stderr.write(spectrum.stderr)
    if spectrum.returncode != 0:
        raise benchrun.BenchError("spectrum of the model record failed")
    sys.stdout.write(spectrum.stdout)

    # parameters as figures
    groups_p = sum(params[f"cap_p_{group}"] for group in extract.GROUPS)
    groups_n = sum(params[f"cap_n_{group}"] for group in extract.GROUPS)
    code_gain = params["frontend_gain"] * 0.5 * ((groups_p + params["parasitic_p"]) / groups_p
                                                 + (groups_n + params["parasitic_n"]) / groups_n)
    shown = [
        ("array_p_ff",             groups_p * 1e15),
        ("array_n_ff",             groups_n * 1e15),
        ("parasitic_p_ff",         params["parasitic_p"] * 1e15),
        ("parasitic_n_ff",         params["parasitic_n"] * 1e15),
        ("parasitic_reset_p_ff",   figures["parasitic_reset_p"] * 1e15),
        ("parasitic_reset_n_ff",   figures["parasitic_reset_n"] * 1e15),
        ("sampled_gain",           figures["sampled_gain"]),
        ("frontend_gain",          params["frontend_gain"]),
        ("frontend_offset_mv",     params["frontend_offset_v"] * 1e3),
        ("frontend_cubic",         params["frontend_cubic"]),
        ("code_gain_estimate",     code_gain),
        ("comparator_offset_mv",   params["comparator_offset_v"] * 1e3),
        ("trim_step_mv",           params["trim_step_v"] * 1e3),
        ("offset_code",            figures["code"]),
        ("noise_estimate_uv_rms",  params["noise_v"] * 1e6),
        ("settle_ns",              params["settle_s"] * 1e9),
        ("settle_enable_ns",       figures["settle_enable_s"] * 1e9),
        ("decide_ns",              params["decide_s"] * 1e9),
        ("offset_decisions",       figures["decisions"]),
    ]
    for name, value in shown:
        print(f"{name} = {value:.6g}")
    print("# noise_estimate_uv_rms is a .noise estimate (cmpnoise deck)")
    print(f"sim_retries = {benchrun.retries + figures['retries']}")


if __name__ == "__main__":
    benchrun.main_guard(main)
