#!/usr/bin/env python3
# =============================================================================
#  trim.py   production comparator offset trim
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

BITS        = 6
MIDDLE      = 32
TOP         = 63
COUNT       = 15
RESOLUTION  = 20.0      # uV
SPAN        = 40960.0   # uV each side, so every bisection point is a whole uV
NEAR_SPAN   = 5120.0    # uV each side, first try at the trimmed codes
MAX_STEPS   = 20

# A decision of 1 means the positive input looked higher. With POLARITY +1 a
# higher code lowers the positive side, so a majority of 1 keeps the bit.
POLARITY    = +1


class TrimError(Exception):
    pass


class BeyondSpan(TrimError):
    pass


# =============================================================================
#  Votes
# =============================================================================

def majority(decisions):
    """1 or 0 by majority of resolved decisions, None on a tie."""
    ones = sum(1 for d in decisions if d == 1)
    zeros = sum(1 for d in decisions if d == 0)
    if ones == zeros:
        return None
    return 1 if ones > zeros else 0


class Voter:
    """Majority votes on decide(), cached, with a count of timeouts."""

    def __init__(self, decide, count=COUNT, log=None):
        if count < 1 or count % 2 == 0:
            raise TrimError(f"decision count must be odd and positive, got {count}")
        self.decide = decide
        self.count = count
        self.log = log
        self.timeouts = 0
        self.calls = 0
        self.cache = {}

    def vote(self, code, vin_uv):
        key = (code, vin_uv)
        if key in self.cache:
            return self.cache[key]

        decisions = list(self.decide(code, vin_uv, self.count))
        self.calls += 1
        if len(decisions) != self.count:
            raise TrimError(f"code {code}, {vin_uv:g} uV: {len(decisions)} decisions, "
                            f"expected {self.count}")
        for d in decisions:
            if d not in (0, 1, None) or isinstance(d, bool):
                raise TrimError(f"code {code}, {vin_uv:g} uV: decision {d!r} is not 0, 1 or None")
        timeouts = decisions.count(None)
        self.timeouts += timeouts

        # A comparator that never resolves cannot be trimmed
        if timeouts == self.count:
            raise TrimError(f"code {code}, {vin_uv:g} uV: all {self.count} decisions timed out")

        result = majority(decisions)
        if self.log:
            self.log(f"code {code:2d}  vin {vin_uv:9g} uV  ones {decisions.count(1):2d}  "
                     f"zeros {decisions.count(0):2d}  timeouts {timeouts:2d}  vote {result}")
        self.cache[key] = result
        return result


# =============================================================================
#  Search and offset
# =============================================================================

def search(voter, polarity=POLARITY):
    """Binary search of the trim code, MSB first, at zero input."""
    if polarity not in (+1, -1):
        raise TrimError(f"polarity must be +1 or -1, got {polarity}")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        result = voter.vote(trial, 0.0)

        # A tie clears the bit, so the lower bits climb back to the balance
        # point from below and the c, c+1 comparison reaches it
        if result is None:
            continue
        if (result == 1) == (polarity > 0):
            code = trial
    return code


def offset(voter, code, resolution=RESOLUTION, span=SPAN):
    """Input-referred offset in mV at a code, by bisection of the input."""
    if not 0 < resolution < span:
        raise TrimError(f"bisection needs 0 < resolution < span, got {resolution:g} and {span:g} uV")
    steps = math.ceil(math.log2(2.0 * span / resolution))
    if steps > MAX_STEPS:
        raise TrimError(f"bisection of +-{span:g} uV to {resolution:g} uV needs {steps} steps")

    # The decision flips from 0 to 1 as the input rises through -offset
    low, high = -span, span
    for _ in range(steps):
        middle = 0.5 * (low + high)
        result = voter.vote(code, middle)
        if result is None:
            return -middle / 1000.0
        if result == 1:
            high = middle
        else:
            low = middle

    if high == span or low == -span:
        raise BeyondSpan(f"code {code}: offset is beyond the +-{span / 1000.0:g} mV "
                         "that the bisection covers")
    return -0.5 * (low + high) / 1000.0


def needs_lower_code(offset_mv, polarity):
    if offset_mv == 0:
        return False
    return (offset_mv > 0) == (polarity < 0)


def trim(decide, count=COUNT, polarity=POLARITY, resolution=RESOLUTION, span=SPAN, log=None):
    voter = Voter(decide, count, log)

    # Search, then the better of c and c+1
    found = search(voter, polarity)
    offsets = {MIDDLE: offset(voter, MIDDLE, resolution, span)}
    for code in (found, found + 1):
        if code > TOP or code in offsets:
            continue

        # Narrow bisection first, since every step is one simulation
        try:
            offsets[code] = offset(voter, code, resolution, min(span, NEAR_SPAN))
        except BeyondSpan:
            offsets[code] = offset(voter, code, resolution, span)
    chosen = found
    if found < TOP and abs(offsets[found + 1]) < abs(offsets[found]):
        chosen = found + 1

    # At code 0 the c+1 neighbour is always closer when the offset is past the
    # bottom of the range, so the direction at code 0 decides instead
    if found == 0 and needs_lower_code(offsets[0], polarity):
        chosen = 0

    return {
        "offset_untrimmed_mv": offsets[MIDDLE],
        "trim_code":           chosen,
        "residual_mv":         offsets[chosen],
        "timeouts":            voter.timeouts,
        "in_range":            0 < chosen < TOP,
        "runs":                voter.calls,
    }


# =============================================================================
#  ngspice backend
# =============================================================================

PLACEHOLDER = re.compile(r"@[A-Z][A-Z0-9_]*@")
DECISION    = re.compile(r"^\s*dec_(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def fill(template, code, vin_uv, count):
    if not 0 <= code <= TOP:
        raise TrimError(f"trim code {code} is outside 0 to {TOP}")
    values = {"@CODE@": str(code), "@VIN_UV@": f"{vin_uv:.6g}", "@COUNT@": str(count)}
    for bit in range(BITS):
        values[f"@T{bit}@"] = str((code >> bit) & 1)
    body = PLACEHOLDER.sub(lambda m: values.get(m.group(0), m.group(0)), template)
    unknown = sorted(set(PLACEHOLDER.findall(body)))
    if unknown:
        raise TrimError(f"template holds unknown placeholders: {' '.join(unknown)}")
    return body


def check_template(template):
    names = set(PLACEHOLDER.findall(template))
    bits = {f"@T{bit}@" for bit in range(BITS)}
    missing = {"@VIN_UV@", "@COUNT@"} - names
    if "@CODE@" not in names and not bits <= names:
        missing |= bits - names
    if missing:
        raise TrimError(f"template lacks {' '.join(sorted(missing))}")
    fill(template, 0, 0.0, 1)


def deck(template, header, netlist, code, vin_uv, count):
    body = fill(template, code, vin_uv, count).rstrip("\n")
    lines = [f"* cassar trim, code {code}, input {vin_uv:.6g} uV, {count} decisions",
             f'.include "{header}"',
             f'.include "{netlist}"',
             body]
    if body.split("\n")[-1].strip().lower() != ".end":
        lines.append(".end")
    return "\n".join(lines) + "\n"


def parse(text, count):
    """Decisions dec_1 ... dec_COUNT as 1, 0 or None (timeout)."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().lower().startswith("dec_"):
            continue
        match = DECISION.match(line)
        if not match:
            raise TrimError(f"garbled decision line: {line.strip()!r}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"garbled decision line: {line.strip()!r}") from None
        if value not in (-1.0, 0.0, 1.0):
            raise TrimError(f"decision is not 0, 1 or -1: {line.strip()!r}")
        if not 1 <= index <= count:
            raise TrimError(f"decision dec_{index} outside 1 to {count}")
        if index in found:
            raise TrimError(f"decision dec_{index} printed twice")
        found[index] = None if value < 0 else int(value)

    missing = [i for i in range(1, count + 1) if i not in found]
    if missing:
        raise TrimError(f"{len(missing)} of {count} decisions missing, first dec_{missing[0]}")
    return [found[i] for i in range(1, count + 1)]


def run_ngspice(path, folder, timeout=600):
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"ngspice ran past {timeout} s on {path}") from None
    return done.returncode, done.stdout + done.stderr


# A run that stops on a too-small timestep is run again with another
# tolerance, at most three times. The kit's MOS and MIM models stop now and then
# at a comparator edge, and the retried run simulates the same circuit, so
# its decisions count; every retry is counted in the report.
RETRY_OPTIONS = (".option reltol=5e-5", ".option reltol=2e-4 maxord=2", ".option reltol=3e-5")


class Ngspice:
    """decide() that writes and runs one deck a call."""

    def __init__(self, template, header, netlist, folder, runner=run_ngspice):
        check_template(template)
        for name, path in (("header", header), ("netlist", netlist)):
            if not path or not os.path.isfile(path):
                raise TrimError(f"{name} file not found: {path!r}")
        self.template = template
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = folder
        self.runner = runner
        self.runs = 0
        self.retries = 0

    def __call__(self, code, vin_uv, count):
        self.runs += 1
        path = os.path.join(self.folder, f"trim_{self.runs:03d}.sp")
        text = deck(self.template, self.header, self.netlist, code, vin_uv, count)
        with open(path, "w") as handle:
            handle.write(text)

        status, output = self.runner(path, self.folder)
        for attempt, option in enumerate(RETRY_OPTIONS, 1):
            if status == 0 or "timestep too small" not in output.lower():
                break
            with open(path[:-3] + f".stop{attempt}.log", "w") as handle:
                handle.write(output)
            self.retries += 1
            with open(path, "w") as handle:
                handle.write(text.rstrip().removesuffix(".end").rstrip() + f"\n{option}\n.end\n")
            status, output = self.runner(path, self.folder)
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(output)
        if status != 0:
            raise TrimError(f"ngspice exited with {status} on {path}")
        try:
            return parse(output, count)
        except TrimError as error:
            raise TrimError(f"{path}: {error}") from None


# =============================================================================
#  Command line
# =============================================================================

def report(result, stream=sys.stdout):
    print(f"offset_untrimmed_mv = {result['offset_untrimmed_mv']:.4f}", file=stream)
    print(f"trim_code = {result['trim_code']}", file=stream)
    print(f"residual_mv = {result['residual_mv']:.4f}", file=stream)
    print(f"timeouts = {result['timeouts']}", file=stream)
    if "sim_retries" in result:
        print(f"sim_retries = {result['sim_retries']}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator offset trim on ngspice decks.")
    parser.add_argument("template", help="deck body with @CODE@, @T5@ .. @T0@, @VIN_UV@, @COUNT@")
    parser.add_argument("--count", type=int, default=COUNT, help="decisions a run, odd")
    parser.add_argument("--polarity", type=int, choices=(1, -1), default=POLARITY,
                        help="+1 if a higher code lowers the positive side")
    parser.add_argument("--resolution-uv", type=float, default=RESOLUTION)
    parser.add_argument("--span-uv", type=float, default=SPAN)
    parser.add_argument("--run-timeout", type=float, default=600.0, help="seconds a run")
    parser.add_argument("--verbose", action="store_true", help="each vote on stderr")
    arguments = parser.parse_args(argv)

    def log(message):
        print(message, file=sys.stderr)

    try:
        try:
            with open(arguments.template) as handle:
                template = handle.read()
        except OSError as error:
            raise TrimError(f"template: {error}") from None
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

        def runner(path, folder):
            return run_ngspice(path, folder, arguments.run_timeout)

        folder = os.environ.get("SIGNOFF_DIR")
        with tempfile.TemporaryDirectory(prefix="trim_") as scratch:
            decide = Ngspice(template, header, netlist, os.path.abspath(folder or scratch), runner)
            result = trim(decide, arguments.count, arguments.polarity, arguments.resolution_uv,
                          arguments.span_uv, log if arguments.verbose else None)
            result["sim_retries"] = decide.retries
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    report(result)
    if not result["in_range"]:
        print(f"trim.py: trim code {result['trim_code']} is out of range: the untrimmed offset "
              f"of {result['offset_untrimmed_mv']:.3f} mV is beyond the trim bank", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
