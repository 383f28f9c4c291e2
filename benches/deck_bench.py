#!/usr/bin/env python3
# =============================================================================
#  deck_bench.py   one converter deck, with its figures and an optional post
# =============================================================================

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun


def main():
    parser = argparse.ArgumentParser(description="Runs a converter deck as a command bench.")
    parser.add_argument("deck")
    parser.add_argument("--figures", default="", help="comma-separated names the deck prints")
    parser.add_argument("--post", nargs=argparse.REMAINDER, default=[],
                        help="command run after the deck; {dir} is the run folder")
    arguments = parser.parse_args()

    header, netlist, folder = benchrun.environment()
    circuit = benchrun.circuit(folder)
    text = benchrun.body(os.path.join(benchrun.ROOT, arguments.deck), {"CIRCUIT": circuit})
    output = benchrun.run(os.path.splitext(os.path.basename(arguments.deck))[0], text, folder,
                          header, netlist)

    for name in filter(None, arguments.figures.split(",")):
        print(f"{name} = {benchrun.figure(output, name):.6g}")
    print(f"sim_retries = {benchrun.retries}")

    if arguments.post:
        command = [part.replace("{dir}", folder) for part in arguments.post]
        post = subprocess.run(command, cwd=benchrun.ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
        sys.stdout.write(post.stdout)
        sys.stderr.write(post.stderr)
        if post.returncode != 0:
            raise benchrun.BenchError(f"post command failed: {' '.join(command)}")


if __name__ == "__main__":
    benchrun.main_guard(main)
