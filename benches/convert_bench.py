#!/usr/bin/env python3
# =============================================================================
#  convert_bench.py   trimmed whole converter on 8 DC levels
# =============================================================================

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun

ROOT = benchrun.ROOT


def main():
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    circuit = benchrun.circuit(folder)

    # noise estimate of this corner
    noise_text = benchrun.run("cmpnoise", benchrun.body(os.path.join(ROOT, "benches/cmpnoise.sp"), {}),
                              folder, header, netlist)
    noise_uv = benchrun.figure(noise_text, "noise_uv_rms")
    print(f"noise_uv_rms = {noise_uv:.6g}")

    # production trim in this deck
    # Three decisions a run and a 200 uV resolution, because a run of the
    # whole converter costs about half a minute of CPU.
    # The trim deck holds the whole converter in the same instance order as
    # the linearity deck, so a seed draws the same devices in both.
    template = os.path.join(folder, "convert_trim_body.tpl")
    with open(template, "w") as handle:
        noise = benchrun.noise_pwl(noise_uv, 0.6e-6, 1.1e-6, 40, seed, ramp=10e-9)
        handle.write(benchrun.render(os.path.join(ROOT, "benches/convert_trim.tpl"), {"NOISE_PWL": noise, "CIRCUIT": circuit}))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/trim.py"), template, "--count", "3", "--resolution-uv", "200", "--span-uv", "25600"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise benchrun.BenchError(f"trim failed (exit {result.returncode})")
    code = int(benchrun.figure(result.stdout, "trim_code"))

    # levels with the chosen code
    bits = {f"T{bit}": (code >> bit) & 1 for bit in range(6)}
    bits["CIRCUIT"] = circuit
    outputs = benchrun.run_segments("convert", os.path.join(ROOT, "benches/convert.tpl"), bits, 8,
                                    folder, header, netlist)
    pairs = re.findall(r"^level_(\d) = (\S+) code (\d+)\s*$", "\n".join(outputs), re.MULTILINE)
    if len(pairs) != 8 or sorted(int(index) for index, _, _ in pairs) != list(range(8)):
        raise benchrun.BenchError(f"expected 8 level lines, found {len(pairs)}")
    levels = os.path.join(folder, "levels.txt")
    with open(levels, "w") as handle:
        for _, level, code_read in pairs:
            handle.write(f"{level} {code_read}\n")
            print(f"# level {float(level):9.2f} LSB  code {code_read}")

    fit = subprocess.run(["tclsh", os.path.join(ROOT, "scripts/measure.tcl"), "linefit", levels],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stderr.write(fit.stderr)
    if fit.returncode != 0:
        raise benchrun.BenchError("line fit failed")
    sys.stdout.write(fit.stdout)
    print(f"sim_retries = {benchrun.retries}")


if __name__ == "__main__":
    benchrun.main_guard(main)
