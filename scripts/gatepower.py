#!/usr/bin/env python3
# =============================================================================
#  gatepower.py   edges, stimulus and power readers for the gate-level run
# =============================================================================

import math
import re


class PowerError(Exception):
    pass


# =============================================================================
#  Waveforms recorded by wrdata
# =============================================================================

def read_wrdata(path, names, repeats=False, subset=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and one list a name, in the order given. With
    repeats, a time may equal the one before, as printed times of steps
    shorter than their last digit do. With subset, the file may hold
    columns besides the names.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    if not lines:
        raise PowerError(f"{path} is empty")
    header = lines[0].split()
    named = set(names) <= set(header[1:]) if subset else sorted(header[1:]) == sorted(names)
    if header[:1] != ["time"] or not named:
        raise PowerError(f"{path}: header {header} does not name time and {names}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PowerError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise PowerError(f"{path}:{number}: not a number in '{line.strip()}'")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise PowerError(f"{path} holds fewer than two timepoints")
    times = columns[0]
    if any(later < earlier or later == earlier and not repeats for earlier, later in zip(times, times[1:])):
        raise PowerError(f"{path}: time does not increase")
    return times, [columns[header.index(name)] for name in names]


def edges(times, values, supply):
    """Logic edges of a waveform: (time, level) at its crossings of supply/2.

    A crossing counts once the waveform has also passed 40 % or 60 % of the
    supply, so that solver ripple about the midpoint gives no extra edge.
    The first entry is the starting level at the first timepoint.
    """
    middle = 0.5 * supply
    low, high = 0.4 * supply, 0.6 * supply
    level = 1 if values[0] >= middle else 0
    result = [(times[0], level)]
    crossing = None
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before - middle) * (after - middle) < 0 or (after == middle != before):
            fraction = (middle - before) / (after - before)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
        if level == 0 and after >= high or level == 1 and after <= low:
            level = 1 - level
            result.append((crossing if crossing is not None else times[index], level))
            crossing = None
    return result


def stimulus(signals, stop):
    """Verilog initial block that replays edges, times in ns.

    signals maps a port name to its edge list from edges(), times in s.
    """
    events = []
    for name, signal_edges in signals.items():
        events.append((0.0, name, signal_edges[0][1]))
        events.extend((time, name, level) for time, level in signal_edges[1:])
    events.sort(key=lambda event: event[0])
    lines = ["initial begin"]
    now = 0.0
    for time, name, level in events:
        delay = time * 1e9 - now
        if delay > 0:
            lines.append(f"  #{delay:.4f};")
            now = time * 1e9
        lines.append(f"  {name} = 1'b{level};")
    if stop * 1e9 > now:
        lines.append(f"  #{stop * 1e9 - now:.4f};")
    lines.append("  finished = 1'b1;")
    lines.append("end")
    return "\n".join(lines) + "\n"


def clock_period_ns(signal_edges, start, stop):
    """Mean period and high time in ns of a clock's rises inside the window."""
    rises = [time for time, level in signal_edges[1:] if level == 1 and start <= time < stop]
    if not rises:
        raise PowerError("no clock rise inside the window")
    highs = [following - time
             for (time, level), (following, _) in zip(signal_edges[1:], signal_edges[2:])
             if level == 1 and start <= time < stop]
    period = (stop - start) / len(rises) * 1e9
    high = sum(highs) / len(highs) * 1e9 if highs else 0.5 * period
    return period, high


# =============================================================================
#  Activity file
# =============================================================================

def vcd_changes(path, start, stop):
    """Time stamps of a VCD in ps that fall inside the window; none fails."""
    try:
        with open(path) as handle:
            stamps = [line[1:].strip() for line in handle if line.startswith("#")]
    except OSError as error:
        raise PowerError(f"no activity file: {error}")
    try:
        stamps = [int(stamp) for stamp in stamps]
    except ValueError:
        raise PowerError(f"{path}: a time stamp is not a whole number")
    inside = [stamp for stamp in stamps if start * 1e12 < stamp < stop * 1e12]
    if not inside:
        raise PowerError(f"{path} holds no value change inside the window")
    return len(inside)


# =============================================================================
#  OpenSTA reports
# =============================================================================

def total_power_uw(text):
    """Total of OpenSTA's report_power in uW; its parts must add up."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise PowerError(f"expected one Total row in the power report, found {len(rows)}")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise PowerError(f"power report row is not numeric: {rows[0]}")
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
        raise PowerError("power report parts do not add up to its total")
    return total * 1e6


def vcd_annotation(text):
    """Pins annotated from the VCD and pins left out, from report_activity_annotation."""
    found = {}
    for source in ("vcd", "unannotated"):
        match = re.search(rf"^\s*{source}\s+(\d+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise PowerError(f"no '{source}' count in the activity annotation")
        found[source] = int(match.group(1))
    return found["vcd"], found["unannotated"]
