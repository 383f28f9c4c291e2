#!/usr/bin/env python3
# =============================================================================
#  trim_bench.py   production trim of the comparator with its load
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun
import trim

# clock of the trim session
START  = 200e-9     # supplies settled
LOW    = 25e-9      # reset, inputs and trim pins settle
HIGH   = 31e-9      # evaluation, 16 ns at 0.5 LSB at slow_cold
EDGE   = 2e-9
PERIOD = LOW + HIGH + 2 * EDGE
SLOTS  = 240


def main():
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.2)

    # noise estimate
    noise_text = benchrun.run("cmpnoise", benchrun.body(os.path.join(benchrun.ROOT, "benches/cmpnoise.sp"), {}),
                              folder, header, netlist)
    noise_uv = benchrun.figure(noise_text, "noise_uv_rms")
    print(f"noise_uv_rms = {noise_uv:.6g}")

    # production trim in one session
    noise = benchrun.noise_pwl(noise_uv, PERIOD, START + EDGE, SLOTS, seed, ramp=EDGE)
    body = benchrun.body(os.path.join(benchrun.ROOT, "benches/trim.tpl"),
                         {"NOISE_PWL": noise, "RISE": f"{START + LOW:.6g}",
                          "HIGH": f"{HIGH:.6g}", "PERIOD": f"{PERIOD:.6g}"})
    deck = benchrun.deck_text("trim session", body, header, netlist)
    reader = trim.ClockedReader("outp", "outn", "dec", LOW + EDGE + HIGH - 1e-9, vdd / 2)
    session = trim.Session(deck, folder, START, PERIOD, SLOTS, 0.5e-9, reader,
                           ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"], "voff", vdd)
    try:
        result = trim.run(session, count=3, resolution=100, span=25600)
    except trim.TrimError as error:
        raise benchrun.BenchError(f"trim: {error}") from None
    print(f"sim_retries = {benchrun.retries + result['sim_retries']}")


if __name__ == "__main__":
    benchrun.main_guard(main)
