#!/usr/bin/env python3
# =============================================================================
#  trim.py   production comparator offset trim
# =============================================================================

import math
import os
import re
import select
import subprocess
import sys
import time

BITS        = 6
MIDDLE      = 32
TOP         = 63
COUNT       = 15
RESOLUTION  = 20.0      # uV
SPAN        = 40960.0   # uV each side, so every bisection point is a whole uV
NEAR_SPAN   = 5120.0    # uV each side, first try at the trimmed codes
MAX_STEPS   = 20

# re-measurement of the chosen code, inputs in noise sigmas about the trip point
PAIR        = (-0.5, +0.5)
MOVE        = 2.0       # sigmas, while every decision so far agrees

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


def decided(decisions, count):
    """True once one answer holds more than half of count, whatever follows."""
    return max(decisions.count(1), decisions.count(0)) > count // 2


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
        early = len(decisions) < self.count and decided(decisions, self.count) \
            and not decided(decisions[:-1], self.count)
        if len(decisions) != self.count and not early:
            raise TrimError(f"code {code}, {vin_uv:g} uV: {len(decisions)} decisions, "
                            f"expected {self.count} or a majority reached at the last")
        for d in decisions:
            if d not in (0, 1, None) or isinstance(d, bool):
                raise TrimError(f"code {code}, {vin_uv:g} uV: decision {d!r} is not 0, 1 or None")
        timeouts = decisions.count(None)
        self.timeouts += timeouts

        # A comparator that never resolves cannot be trimmed. A single
        # decision that hangs reads as a tie instead, since a hang means the
        # input sits at the balance point; the search, voted, runs first and
        # fails on a comparator that never resolves.
        if timeouts == self.count and self.count > 1:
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


def step_and_range(offsets, found, polarity=POLARITY):
    """Step between the found code and the next, and the reach of the bank.

    The step is measured between codes c and c+1. The reach is the offset
    that the bank corrects from code 32 down to code 0, taken as 32 times the
    mean step between code 32 and the farther of c and c+1, or 32 times the
    local step where both sit at 32 or 33. It is an estimate from three
    measured codes, not a measurement at codes 0 and 63.
    """
    if found + 1 not in offsets:
        return None, None
    step = polarity * (offsets[found] - offsets[found + 1])
    far = max((found, found + 1), key=lambda code: abs(code - MIDDLE))
    if far == MIDDLE or far not in offsets or abs(far - MIDDLE) < 2:
        mean = step
    else:
        mean = polarity * (offsets[MIDDLE] - offsets[far]) / (far - MIDDLE)
    return step, MIDDLE * mean


def trim(decide, count=COUNT, polarity=POLARITY, resolution=RESOLUTION, span=SPAN, log=None,
         untrimmed_count=None, near_span=NEAR_SPAN, residual_decisions=None, noise_uv=None):
    """The production trim on decide(code, vin_uv, count).

    untrimmed_count sets the decisions of each bisection step at code 32 when
    that code is neither c nor c+1. The untrimmed offset is only reported, so
    a single decision a step will do there; it then carries the comparator's
    input noise. near_span is the first bisection span at c and c+1, whose
    offsets lie within a step or so of zero.

    With residual_decisions set, the chosen code's offset is measured again
    from that many fresh decisions, fitted with the input noise noise_uv
    (rms), and becomes residual_mv. The reading that chose the code stays as
    residual_choice_mv. It is the smaller of two noisy readings, so it is
    biased towards zero.
    """
    voter = Voter(decide, count, log)

    # Search, then the untrimmed offset and the better of c and c+1
    found = search(voter, polarity)
    untrimmed = voter
    if untrimmed_count is not None and MIDDLE not in (found, found + 1):
        untrimmed = Voter(decide, untrimmed_count, log)
    offsets = {MIDDLE: offset(untrimmed, MIDDLE, resolution, span)}
    for code in (found, found + 1):
        if code > TOP or code in offsets:
            continue

        # Narrow bisection first, since every step is one simulation
        try:
            offsets[code] = offset(voter, code, resolution, min(span, near_span))
        except BeyondSpan:
            offsets[code] = offset(voter, code, resolution, span)
    chosen = found
    if found < TOP and abs(offsets[found + 1]) < abs(offsets[found]):
        chosen = found + 1

    # At code 0 the c+1 neighbour is always closer when the offset is past the
    # bottom of the range, so the direction at code 0 decides instead
    if found == 0 and needs_lower_code(offsets[0], polarity):
        chosen = 0

    step, reach = step_and_range(offsets, found, polarity)
    result = {
        "offset_untrimmed_mv": offsets[MIDDLE],
        "trim_code":           chosen,
        "residual_mv":         offsets[chosen],
        "residual_choice_mv":  offsets[chosen],
        "step_mv":             step,
        "range_mv":            reach,
        "timeouts":            voter.timeouts + (untrimmed.timeouts if untrimmed is not voter else 0),
        "in_range":            0 < chosen < TOP,
        "runs":                voter.calls + (untrimmed.calls if untrimmed is not voter else 0),
    }

    # Residual again, apart from the choice
    if residual_decisions and result["in_range"]:
        residual, uncertainty, timeouts = measure_residual(decide, chosen, offsets[chosen],
                                                           noise_uv, residual_decisions)
        result["residual_mv"] = residual
        result["residual_uncertainty_mv"] = uncertainty
        result["residual_decisions"] = residual_decisions
        result["timeouts"] += timeouts
    return result


# =============================================================================
#  Residual at the chosen code
# =============================================================================

def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def normal_pdf(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def information(z):
    """Fisher information of one decision about the trip point, times sigma squared."""
    p = normal_cdf(z)
    return normal_pdf(z) ** 2 / max(p * (1.0 - p), 1e-300)


def trip_fit(points, sigma_uv):
    """Maximum-likelihood trip point and its standard error, in uV.

    points holds (input in uV, decision 0 or 1). A decision of 1 is taken
    with probability Phi((input - trip) / sigma), sigma being the known input
    noise. The fit has no solution while every decision agrees, and then
    returns None.
    """
    if sigma_uv <= 0:
        raise TrimError(f"the noise sigma must be positive, got {sigma_uv:g} uV")
    ones = [x for x, d in points if d == 1]
    zeros = [x for x, d in points if d == 0]
    if not ones or not zeros:
        return None

    # The score falls as the trip point rises, so a bisection finds its zero
    def score(trip):
        total = 0.0
        for x, d in points:
            z = (x - trip) / sigma_uv
            if d == 1:
                total -= normal_pdf(z) / max(normal_cdf(z), 1e-300)
            else:
                total += normal_pdf(z) / max(normal_cdf(-z), 1e-300)
        return total

    low = min(ones + zeros) - 10.0 * sigma_uv
    high = max(ones + zeros) + 10.0 * sigma_uv
    for _ in range(60):
        middle = 0.5 * (low + high)
        if score(middle) > 0:
            low = middle
        else:
            high = middle
    trip = 0.5 * (low + high)

    fisher = sum(information((x - trip) / sigma_uv) for x, _ in points)
    return trip, sigma_uv / math.sqrt(fisher)


def measure_residual(decide, code, start_mv, sigma_uv, decisions):
    """Offset at one code from fresh single decisions, fitted with the known noise.

    Decisions come in pairs at half a sigma either side of the trip point
    fitted so far, starting from start_mv. The start only places the inputs,
    so the figure does not inherit the noise of the reading that chose the
    code. Returns the offset in mV, its standard error in mV and the
    timeouts.
    """
    if decisions < 2 or decisions % 2:
        raise TrimError(f"the residual needs an even number of decisions, got {decisions}")
    if sigma_uv is None or sigma_uv <= 0:
        raise TrimError(f"the residual needs the input noise sigma, got {sigma_uv}")

    centre = -1000.0 * start_mv
    points = []
    timeouts = 0
    for _ in range(decisions // 2):
        for level in PAIR:
            vin_uv = round(centre + level * sigma_uv, 1)
            answer = list(decide(code, vin_uv, 1))
            if len(answer) != 1 or answer[0] not in (0, 1, None) or isinstance(answer[0], bool):
                raise TrimError(f"code {code}, {vin_uv:g} uV: {answer!r} is not one decision "
                                "of 0, 1 or None")
            if answer[0] is None:
                timeouts += 1
            else:
                points.append((vin_uv, answer[0]))

        fit = trip_fit(points, sigma_uv)
        if fit is not None:
            centre = fit[0]
        elif points:
            centre += MOVE * sigma_uv * (-1 if points[-1][1] == 1 else 1)

    # A hang means an input near the trip point, yet it carries no answer
    if 2 * timeouts > decisions:
        raise TrimError(f"code {code}: {timeouts} of {decisions} residual decisions timed out")
    fit = trip_fit(points, sigma_uv)
    if fit is None:
        raise TrimError(f"code {code}: all {len(points)} residual decisions agree, so the trip "
                        f"point lies beyond {abs(centre + 1000.0 * start_mv) / 1000.0:.3g} mV "
                        "of the choosing reading")
    trip, error = fit
    return -trip / 1000.0, error / 1000.0, timeouts


# =============================================================================
#  ngspice session
# =============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER = "@@ trim session"

# A session that stops on a too-small timestep starts again with a tighter
# tolerance, at most twice. Its votes so far stand, since they were taken on
# the same circuit and draw; every restart is counted as a retry.
RETRY_OPTIONS = (".option reltol=5e-5", ".option reltol=3e-5")


class TimestepStop(TrimError):
    pass


class ReadyReader:
    """DEC just before the first fall of READY in a window, as the SAR control stores it."""

    def __init__(self, ready, dec, after, within, threshold):
        self.nodes = (ready, dec)
        self.ready, self.dec = ready, dec
        self.after, self.within, self.threshold = after, within, threshold

    def __call__(self, session, slot_start):
        begin = slot_start + self.after
        fall = session.measure(f"when v({self.ready})={self.threshold:.6g} fall=1 td={begin:.9g}")
        if fall is None or fall > begin + self.within:
            return None
        level = session.measure(f"find v({self.dec}) at={fall - 1e-9:.9g}", required=True)
        return 1 if level > self.threshold else 0


class ClockedReader:
    """DEC at a fixed time of each evaluation; both raw outputs low there is a hang."""

    def __init__(self, outp, outn, dec, at, threshold):
        self.nodes = (outp, outn, dec)
        self.outp, self.outn, self.dec = outp, outn, dec
        self.at, self.threshold = at, threshold

    def __call__(self, session, slot_start):
        when = slot_start + self.at
        levels = [session.measure(f"find v({node}) at={when:.9g}", required=True)
                  for node in (self.outp, self.outn, self.dec)]
        if max(levels[0], levels[1]) < self.threshold:
            return None
        return 1 if levels[2] > self.threshold else 0


class Session:
    """decide() on one interactive ngspice, which keeps its circuit and mismatch draw.

    Every decision takes one slot of the deck's own timing. The trim and input
    sources are altered where a slot starts, the transient resumes to its end,
    and the reader takes the decision from that slot's waveforms. A vote ends
    as soon as its majority is decided.
    """

    def __init__(self, deck, folder, start, period, slots, step, reader, trim_sources,
                 input_source, high, executable="ngspice", timeout=900.0):
        if len(trim_sources) != BITS:
            raise TrimError(f"{BITS} trim sources needed, got {len(trim_sources)}")
        if period <= 0 or slots < 1:
            raise TrimError("a session needs a positive slot period and at least one slot")
        self.deck = deck
        self.folder = folder
        self.start, self.period, self.slots, self.step = start, period, slots, step
        self.reader = reader
        self.trim_sources = trim_sources
        self.input_source = input_source
        self.high = high
        self.executable = executable
        self.timeout = timeout
        self.process = None
        self.pending = b""
        self.retries = 0
        self.slot = 0
        self.decisions = 0
        self.log = None

    # -------------------------------------------------------------------------
    #  Process
    # -------------------------------------------------------------------------

    def open(self, option=""):
        self.close()
        path = os.path.join(self.folder, "trim_session.sp")
        with open(path, "w") as handle:
            body = self.deck.rstrip()
            if body.lower().endswith(".end"):
                body = body[:-4].rstrip()
            handle.write(body + ("\n" + option if option else "") + "\n.end\n")
        self.log = open(os.path.join(self.folder, "trim_session.log"), "a")
        try:
            self.process = subprocess.Popen([self.executable, "-p", path], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.close()
            raise TrimError(f"{self.executable} not found") from None
        self.pending = b""
        self.slot = 0
        self.command("set noaskquit")
        self.command("set num_threads=1")
        self.command("save " + " ".join(self.reader.nodes))
        self.command(f"stop when time > {self.start:.9g}")
        self.simulate(f"tran {self.step:.6g} {self.start + (self.slots + 1) * self.period:.9g}")

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
            self.process = None
        if self.log is not None:
            self.log.close()
            self.log = None

    def command(self, text):
        """Output of one command, read up to the marker echoed after it."""
        if self.process is None or self.process.poll() is not None:
            raise TrimError("ngspice is not running")
        self.log.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n".encode())
            self.process.stdin.flush()
        except OSError:
            raise TrimError(f"ngspice closed its input at '{text}'") from None

        lines = []
        deadline = time.monotonic() + self.timeout
        while True:
            line = self.readline(deadline, text)
            self.log.write(line)
            if line.strip() == MARKER:
                return lines
            lines.append(line)

    def readline(self, deadline, text):
        # Raw reads, because a buffered reader can hold lines that select() no longer sees
        stream = self.process.stdout.fileno()
        while b"\n" not in self.pending:
            ready, _, _ = select.select([stream], [], [], max(0.0, deadline - time.monotonic()))
            if not ready:
                self.process.kill()
                raise TrimError(f"ngspice gave no answer within {self.timeout:g} s to '{text}'")
            chunk = os.read(stream, 65536)
            if not chunk:
                raise TrimError(f"ngspice ended during '{text}'")
            self.pending += chunk
        line, _, self.pending = self.pending.partition(b"\n")
        return line.decode(errors="replace") + "\n"

    def simulate(self, text):
        output = self.command(text)
        for line in output:
            lower = line.lower()
            if "timestep too small" in lower:
                raise TimestepStop(line.strip())
            if re.search(r"\berror\b|singular matrix|failed to load|cannot open", lower):
                raise TrimError(f"ngspice reported '{line.strip()}' at '{text}'")
        return output

    def now(self):
        self.command("let trim_now = time[length(time) - 1]")
        return self.value("trim_now", self.command("print trim_now"))

    def value(self, name, output):
        found = [match.group(1) for line in output
                 for match in [re.match(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", line)] if match]
        if len(found) != 1:
            return None
        return float(found[0])

    def measure(self, condition, required=False):
        """One .meas on the waveforms so far; None where it fails, unless required."""
        output = self.command(f"meas tran trim_meas {condition}")
        result = self.value("trim_meas", output)
        if result is None and required:
            raise TrimError(f"measure '{condition}' failed")
        return result

    # -------------------------------------------------------------------------
    #  Decisions
    # -------------------------------------------------------------------------

    def __call__(self, code, vin_uv, count):
        if not 0 <= code <= TOP:
            raise TrimError(f"trim code {code} is outside 0 to {TOP}")
        for attempt in range(len(RETRY_OPTIONS) + 1):
            try:
                if self.process is None:
                    self.open(RETRY_OPTIONS[attempt - 1] if attempt else "")
                return self.take(code, vin_uv, count)
            except TimestepStop as stop:
                self.log.write(f"stopped: {stop}\n")
                self.close()
                if attempt == len(RETRY_OPTIONS):
                    raise TrimError(f"stopped on a too-small timestep {attempt + 1} times: {stop}")
                self.retries += 1
            except TrimError:
                self.close()
                raise

    def take(self, code, vin_uv, count):
        for bit, source in enumerate(reversed(self.trim_sources)):
            level = self.high if (code >> bit) & 1 else 0.0
            self.command(f"alter {source} dc={level:.6g}")
        self.command(f"alter {self.input_source} dc={vin_uv * 1e-6:.9g}")

        decisions = []
        while len(decisions) < count and not decided(decisions, count):
            if self.slot >= self.slots:
                raise TrimError(f"the session has used all {self.slots} slots of its deck")
            begin = self.start + self.slot * self.period
            end = begin + self.period
            self.command("delete all")
            self.command(f"stop when time > {end:.9g}")
            self.simulate("resume")
            reached = self.now()
            if reached is None or reached < end * (1 - 1e-9):
                raise TrimError(f"the transient stopped at {reached} s, short of {end:.9g} s")
            decisions.append(self.reader(self, begin))
            self.slot += 1
            self.decisions += 1
        return decisions


# =============================================================================
#  Report
# =============================================================================

def report(result, stream=sys.stdout):
    print(f"offset_untrimmed_mv = {result['offset_untrimmed_mv']:.4f}", file=stream)
    print(f"trim_code = {result['trim_code']}", file=stream)
    print(f"residual_mv = {result['residual_mv']:.4f}", file=stream)
    if "residual_uncertainty_mv" in result:
        print(f"residual_uncertainty_mv = {result['residual_uncertainty_mv']:.4f}", file=stream)
        print(f"residual_choice_mv = {result['residual_choice_mv']:.4f}", file=stream)
        print(f"residual_decisions = {result['residual_decisions']}", file=stream)
    if result.get("step_mv") is not None:
        print(f"trim_step_mv = {result['step_mv']:.4f}", file=stream)
        print(f"trim_range_mv = {result['range_mv']:.4f}", file=stream)
    print(f"timeouts = {result['timeouts']}", file=stream)
    if "decisions" in result:
        print(f"decisions = {result['decisions']}", file=stream)


def run(session, count=3, polarity=POLARITY, resolution=RESOLUTION, span=SPAN, stream=sys.stdout,
        untrimmed_count=None, near_span=NEAR_SPAN, residual_decisions=None, noise_uv=None):
    """The whole trim on a session, reported; an error or a code out of range fails."""
    try:
        result = trim(session, count, polarity, resolution, span,
                      untrimmed_count=untrimmed_count, near_span=near_span,
                      residual_decisions=residual_decisions, noise_uv=noise_uv)
    finally:
        session.close()
    result["decisions"] = session.decisions
    result["sim_retries"] = session.retries
    report(result, stream)
    if not result["in_range"]:
        raise TrimError(f"trim code {result['trim_code']} is out of range: the untrimmed offset "
                        f"of {result['offset_untrimmed_mv']:.3f} mV is beyond the trim bank")
    return result
