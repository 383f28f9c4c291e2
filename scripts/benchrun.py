#!/usr/bin/env python3
# =============================================================================
#  benchrun.py   deck rendering and ngspice runs for command benches
# =============================================================================

import concurrent.futures
import os
import random
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


def environment():
    """Header, netlist and run folder that the sign-off tool hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def render(path, values):
    """Template text with $NAME fields filled; an unfilled field is an error."""
    with open(path) as handle:
        text = handle.read()
    fields = dict(values)
    fields.setdefault("ROOT", ROOT)
    fields.setdefault("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

    def fill(match):
        name = match.group(1)
        if name not in fields:
            raise BenchError(f"{path}: no value for ${name}")
        return str(fields[name])

    return re.sub(r"\$([A-Z][A-Z_0-9]*)", fill, text)


def circuit(folder):
    """Copies of the top levels and the SAR controls' netlists with $ROOT filled.

    ngspice reads included files itself, so the d_cosim library paths in
    circuit/sar.spice and circuit/sar12.spice would keep their $ROOT. The
    copies go beside the decks.
    """
    for name in ("cassar.spice", "sar.spice", "cassar12.spice", "sar12.spice"):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(render(os.path.join(ROOT, "circuit", name), {}))
    return folder


def body(path, values):
    """A signoff deck without its title line, ready to follow a header."""
    text = render(path, values)
    lines = text.splitlines()
    if lines and not lines[0].startswith((".", "*")):
        lines = lines[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def noise_pwl(sigma_uv, period, start, count, seed, ramp=2e-9):
    """Seeded Gaussian draws held for a period each, with short ramps between.

    trrandom jumps between draws, and a jump in a source with no breakpoint
    drove the trim decks into too-small timesteps.
    """
    draws = random.Random(seed)
    points = ["0 0"]
    level = 0.0
    for index in range(count):
        edge = start + index * period
        points.append(f"{edge:.4e} {level:.4e}")
        level = draws.gauss(0.0, sigma_uv * 1e-6)
        points.append(f"{edge + ramp:.4e} {level:.4e}")
    lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# A run that stops on a too-small timestep is run again with a tighter
# tolerance, at most twice, and never a looser one, so a figure never comes
# from a weaker simulation than its deck states. Retries are counted and
# printed as sim_retries.
RETRY_OPTIONS = (".option reltol=5e-5", ".option reltol=3e-5")
retries = 0


def deck_text(name, text, header, netlist):
    """A whole deck without .end: title, header, cells, body, corner parameters.

    The corner parameters come again at the end, so that a deck's own
    defaults lose.
    """
    with open(header) as handle:
        params = "".join(line for line in handle if line.lower().startswith(".param"))
    return f"* {name}\n.include {header}\n.include {netlist}\n{text}{params}"


def run(name, text, folder, header, netlist):
    """Runs one deck in batch mode and returns its output."""
    global retries
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    base = deck_text(name, text, header, netlist)
    with open(deck, "w") as handle:
        handle.write(base + ".end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for attempt, option in enumerate(RETRY_OPTIONS, 1):
        if "timestep too small" not in result.stdout.lower():
            break
        with open(os.path.join(folder, f"{name}.stop{attempt}.log"), "w") as handle:
            handle.write(result.stdout)
        retries += 1
        with open(deck, "w") as handle:
            handle.write(base + option + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix|failed to load|cannot open", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' in {deck}")
    return result.stdout


def workers():
    """One worker a core that this process may use, at most eight."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(8, cores))


def segment_folder(folder, name, index):
    return os.path.join(folder, f"{name}_{index}")


def run_segments(name, path, values, segments, folder, header, netlist):
    """One deck a segment, FIRST set to the segment's index, run side by side.

    A whole record in one transient stopped on a too-small timestep far into
    the run, and a retry then cost the whole record again. Each conversion
    starts from the track phase, so the record splits without changing it.
    Every segment runs in a folder of its own, NAME_INDEX, one a worker.
    """
    def one(index):
        text = body(path, dict(values, FIRST=index))
        place = segment_folder(folder, name, index)
        os.makedirs(place, exist_ok=True)
        return run(f"{name}_{index}", text, place, header, netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(one, range(segments)))


def figure(output, name):
    """The one value printed as 'name = number'; none, two or garbage fails."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = number', found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"'{name}' is not a number: {values[0]}")


def main_guard(function):
    try:
        function()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
