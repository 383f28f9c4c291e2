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
    parser.add_argument("--figures", default="",
                        help="comma-separated NAME:min or NAME:max, worst over the segments")
    parser.add_argument("--segments", type=int, default=1, help="decks, each with its FIRST index")
    parser.add_argument("--join", default="",
                        help="NAME: NAME_0.txt .. of the segments joined into NAME.txt")
    parser.add_argument("--post", nargs=argparse.REMAINDER, default=[],
                        help="command run after the deck; {dir} is the run folder")
    arguments = parser.parse_args()

    header, netlist, folder = benchrun.environment()
    circuit = benchrun.circuit(folder)
    name = os.path.splitext(os.path.basename(arguments.deck))[0]
    outputs = benchrun.run_segments(name, os.path.join(benchrun.ROOT, arguments.deck),
                                    {"CIRCUIT": circuit}, arguments.segments, folder, header, netlist)

    for field in filter(None, arguments.figures.split(",")):
        figure, _, worst = field.partition(":")
        if worst not in ("min", "max"):
            raise benchrun.BenchError(f"--figures wants NAME:min or NAME:max, got {field}")
        values = [benchrun.figure(output, figure) for output in outputs]
        print(f"{figure} = {(min if worst == 'min' else max)(values):.6g}")
    print(f"sim_retries = {benchrun.retries}")

    if arguments.join:
        with open(os.path.join(folder, arguments.join + ".txt"), "w") as joined:
            for index in range(arguments.segments):
                with open(os.path.join(benchrun.segment_folder(folder, name, index),
                                       f"{arguments.join}_{index}.txt")) as part:
                    joined.write(part.read())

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
