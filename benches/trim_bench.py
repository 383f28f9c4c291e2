#!/usr/bin/env python3
# =============================================================================
#  trim_bench.py   production trim of the comparator with its load
# =============================================================================

import argparse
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
SLOTS  = 256

# fresh decisions for the residual at the chosen code, about 70 uV rms at tt
RESIDUAL_DECISIONS = 16

# ready detector in the noise deck, and its stand-in without one
READY_DETECTOR = "xrdy   outp outn vdda clkr ready vdda 0 cassar_readydet"
READY_LOAD     = "xldp   outpl outp  vdda  0 sg13g2_inv_1\nxldn   outnl outn  vdda  0 sg13g2_inv_1"

# comparator line of the session deck
SESSION_CELL = "+      cassar_comparator\n"


def main():
    parser = argparse.ArgumentParser(description="production trim of the comparator")
    parser.add_argument("--alone", action="store_true",
                        help="no ready detector: kit inverters load the comparator outputs in the noise deck too")
    parser.add_argument("--cell", default="cassar_comparator",
                        help="comparator cell of the session deck")
    parser.add_argument("--noise-deck", default="benches/cmpnoise.sp",
                        help="noise deck of that cell, from the project's root")
    options = parser.parse_args()
    header, netlist, folder = benchrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.2)

    # noise estimate
    noise_deck = benchrun.body(os.path.join(benchrun.ROOT, options.noise_deck), {})
    if options.alone:
        if noise_deck.count(READY_DETECTOR) != 1:
            raise benchrun.BenchError(f"{os.path.basename(options.noise_deck)}: "
                                      "the ready detector line to replace is not there once")
        noise_deck = noise_deck.replace(READY_DETECTOR, READY_LOAD)
    noise_text = benchrun.run("cmpnoise", noise_deck, folder, header, netlist)
    noise_uv = benchrun.figure(noise_text, "noise_uv_rms")
    print(f"noise_uv_rms = {noise_uv:.6g}")

    # production trim in one session
    noise = benchrun.noise_pwl(noise_uv, PERIOD, START + EDGE, SLOTS, seed, ramp=EDGE)
    body = benchrun.body(os.path.join(benchrun.ROOT, "benches/trim.tpl"),
                         {"NOISE_PWL": noise, "RISE": f"{START + LOW:.6g}",
                          "HIGH": f"{HIGH:.6g}", "PERIOD": f"{PERIOD:.6g}"})
    if body.count(SESSION_CELL) != 1:
        raise benchrun.BenchError("trim.tpl: the comparator line to replace is not there once")
    body = body.replace(SESSION_CELL, f"+      {options.cell}\n")
    deck = benchrun.deck_text("trim session", body, header, netlist)
    reader = trim.ClockedReader("outp", "outn", "dec", LOW + EDGE + HIGH - 1e-9, vdd / 2)
    session = trim.Session(deck, folder, START, PERIOD, SLOTS, 0.5e-9, reader,
                           ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"], "voff", vdd)
    # The injected draws are the session's only noise, so their sigma is the
    # decision noise that the residual fit assumes.
    try:
        result = trim.run(session, count=3, resolution=100, span=25600,
                          residual_decisions=RESIDUAL_DECISIONS, noise_uv=noise_uv)
    except trim.TrimError as error:
        raise benchrun.BenchError(f"trim: {error}") from None
    print(f"sim_retries = {benchrun.retries + result['sim_retries']}")


if __name__ == "__main__":
    benchrun.main_guard(main)
