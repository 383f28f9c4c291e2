#!/usr/bin/env python3
# =============================================================================
#  trim_bench.py   production trim of the comparator with its load
# =============================================================================

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun


def main():
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # noise estimate
    noise_text = benchrun.run("cmpnoise", benchrun.body(os.path.join(benchrun.ROOT, "benches/cmpnoise.sp"), {}),
                              folder, header, netlist)
    noise_uv = benchrun.figure(noise_text, "noise_uv_rms")
    print(f"noise_uv_rms = {noise_uv:.6g}")

    # production trim
    template = os.path.join(folder, "trim_body.tpl")
    with open(template, "w") as handle:
        noise = benchrun.noise_pwl(noise_uv, 50e-9, 25e-9, 200, seed)
        handle.write(benchrun.render(os.path.join(benchrun.ROOT, "benches/trim.tpl"), {"NOISE_PWL": noise}))
    result = subprocess.run([sys.executable, os.path.join(benchrun.ROOT, "scripts/trim.py"), template,
                             "--count", "3", "--resolution-uv", "100", "--span-uv", "25600"], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise benchrun.BenchError(f"trim failed (exit {result.returncode})")


if __name__ == "__main__":
    benchrun.main_guard(main)
