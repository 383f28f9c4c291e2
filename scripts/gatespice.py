#!/usr/bin/env python3
# =============================================================================
#  gatespice.py   routed SAR control power at transistor level
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gatepower
from gatepower import PowerError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT      = os.path.join(PDK_ROOT, "ihp-sg13g2")
CELLS    = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MODELS   = os.path.join(KIT, "libs.tech/ngspice/models")
OSDI     = os.path.join(KIT, "libs.tech/ngspice/osdi")

# Recorded columns of the power bench and the ports they drive
PORTS    = {"CLK": "v(clk)", "RST_N": "v(rst_n)", "READY": "v(xadc.ready)", "DEC": "v(xadc.dec)"}
SUPPLY   = "v(vddd)"

DRIVER      = "sg13g2_buf_1"
LOAD        = "sg13g2_inv_1"
LOAD_CAP    = 10e-15
SOURCE_RAMP = 1e-9
TMAX        = 100e-9
CURRENT     = "i(vddd)"

# A run that stops on a too-small timestep is run again with a tighter
# tolerance, as the converter decks are, never a looser one
RELTOL      = 1e-4
RETRIES     = (5e-5, 3e-5)

RESERVED = {"0", "gnd", "vddd", "vhost"}


# =============================================================================
#  Kit cells
# =============================================================================

def read_cells(path):
    """Pin order and device count of every .subckt in a cell library."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")

    # continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    name = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise PowerError(f"{path}: .subckt {fields[1]} inside {name}")
            name = fields[1]
            pins = [field for field in fields[2:] if "=" not in field]
            if pins[-2:] != ["VDD", "VSS"]:
                raise PowerError(f"{path}: {name} does not end its pins with VDD VSS")
            cells[name] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("."):
            cells[name]["devices"] += 1
    if name is not None:
        raise PowerError(f"{path}: {name} has no .ends")
    if not cells:
        raise PowerError(f"{path} holds no .subckt")
    return cells


# =============================================================================
#  Routed netlist
# =============================================================================

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def identifier(token):
    """Name of a plain or escaped Verilog identifier."""
    return token[1:] if token.startswith("\\") else token


def read_netlist(path):
    """Ports, instances and assigns of a flat structural Verilog module."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = re.findall(r"^\s*module\s+(\S+)", text, re.MULTILINE)
    if len(modules) != 1:
        raise PowerError(f"{path}: expected one module, found {len(modules)}")
    body = text.split(";", 1)[1]
    body = body[:body.rfind("endmodule")]

    statements = [statement.strip() for statement in re.split(r";", body) if statement.strip()]

    ports = {}
    wires = set()
    instances = []
    assigns = []
    for statement in statements:
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output", "inout", "wire"):
            match = re.fullmatch(rf"{keyword}\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)",
                                 statement)
            if not match:
                raise PowerError(f"{path}: cannot read '{statement}'")
            names = [identifier(name.strip()) for name in match.group(3).split(",")]
            if match.group(1) is None:
                bits = [None]
            else:
                high, low = int(match.group(1)), int(match.group(2))
                step = -1 if high >= low else 1
                bits = list(range(high, low + step, step))
            for name in names:
                nets = [name if bit is None else f"{name}[{bit}]" for bit in bits]
                if keyword == "wire":
                    wires.update(nets)
                else:
                    for net in nets:
                        ports[net] = keyword
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)", statement)
            if not match:
                raise PowerError(f"{path}: cannot read '{statement}'")
            assigns.append((net_name(match.group(1)), net_name(match.group(2))))
            continue
        match = re.fullmatch(rf"([A-Za-z_][A-Za-z0-9_]*)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.DOTALL)
        if not match:
            raise PowerError(f"{path}: cannot read '{statement[:60]}'")
        cell, name, connections = match.group(1), identifier(match.group(2)), match.group(3)
        pins = {}
        position = 0
        for pin in re.finditer(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*((?:\\\S+\s*|[^()\s]+\s*)?)\)\s*(,|$)",
                               connections):
            if connections[position:pin.start()].strip():
                break
            pins[pin.group(1)] = net_name(pin.group(2)) if pin.group(2).strip() else None
            position = pin.end()
        if connections[position:].strip():
            raise PowerError(f"{path}: cannot read the connections of {name}")
        instances.append({"cell": cell, "name": name, "pins": pins})
    if not ports:
        raise PowerError(f"{path} declares no ports")
    return {"module": modules[0], "ports": ports, "wires": wires,
            "instances": instances, "assigns": assigns}


def net_name(token):
    """Net of a connection: a name, a bus bit or a constant."""
    token = token.strip()
    if re.fullmatch(r"1'b[01]", token):
        return token
    if token.startswith("\\"):
        return token[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$]*)\s*(\[\s*\d+\s*\])?", token)
    if not match:
        raise PowerError(f"cannot read the net '{token}'")
    return match.group(1) + (re.sub(r"\s", "", match.group(2)) if match.group(2) else "")


# =============================================================================
#  Parasitics
# =============================================================================

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def read_spef(path):
    """Total capacitance in F of each net, from its *D_NET line.

    The *CAP entries of every net must add up to its total.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")

    scale = None
    names = {}
    totals = {}
    net = None
    section = None
    listed = 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        where = f"{path}:{number}"
        keyword = fields[0]
        try:
            if keyword == "*DESIGN_FLOW":
                # the cells' own transistors carry their pin capacitance
                pin_cap = re.search(r'"PIN_CAP\s+(\w+)"', line)
                if pin_cap and pin_cap.group(1).upper() != "NONE":
                    raise PowerError(f"{where}: the totals include pin capacitance ({pin_cap.group(1)})")
            elif keyword == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in UNITS:
                    raise ValueError
                scale = float(fields[1]) * UNITS[fields[2].upper()]
            elif keyword == "*NAME_MAP":
                section = "names"
            elif section == "names" and re.fullmatch(r"\*\d+", keyword):
                if len(fields) != 2:
                    raise ValueError
                names[keyword] = fields[1]
            elif keyword == "*D_NET":
                if len(fields) != 3 or net is not None:
                    raise ValueError
                if scale is None:
                    raise PowerError(f"{where}: *D_NET before *C_UNIT")
                net = spef_net(fields[1], names, where)
                if net in totals:
                    raise PowerError(f"{where}: net {net} listed twice")
                totals[net] = float(fields[2]) * scale
                if not totals[net] >= 0:
                    raise ValueError
                section = "net"
                listed = 0.0
            elif keyword == "*CAP" and net is not None:
                section = "cap"
            elif keyword in ("*CONN", "*RES", "*INDUC") and net is not None:
                section = "net"
            elif keyword == "*END":
                if net is None:
                    raise ValueError
                if abs(listed - totals[net]) > 1e-3 * totals[net] + 1e-21:
                    raise PowerError(f"{where}: the *CAP entries of {net} add up to {listed:.4g} F, "
                                     f"its *D_NET line gives {totals[net]:.4g} F")
                net = None
                section = None
            elif section == "cap":
                if len(fields) not in (3, 4) or not fields[0].isdigit():
                    raise ValueError
                listed += float(fields[-1]) * scale
            elif keyword.startswith("*") and not keyword[1:2].isdigit():
                if section == "names":
                    section = None
        except ValueError:
            raise PowerError(f"{where}: cannot read '{line.strip()}'")
    if net is not None:
        raise PowerError(f"{path}: *D_NET {net} has no *END")
    if not totals:
        raise PowerError(f"{path} holds no *D_NET")
    return totals


def spef_net(token, names, where):
    if token.startswith("*"):
        if token not in names:
            raise PowerError(f"{where}: {token} is not in the name map")
        token = names[token]
    return token.replace("\\", "")


# =============================================================================
#  Sources
# =============================================================================

def input_edges(path):
    """Supply and edge lists of the recorded SAR control inputs."""
    columns = [SUPPLY] + list(PORTS.values())
    times, values = gatepower.read_wrdata(path, columns)
    supply = values[0][-1]
    if not 0.9 < supply < 1.5:
        raise PowerError(f"VDDD ends at {supply} V in {path}")
    signals = {port: gatepower.edges(times, column, supply)
               for port, column in zip(PORTS, values[1:])}
    return supply, signals, times[-1]


def pwl(signal_edges, supply):
    """PWL text of an edge list, each edge a ramp centred on its crossing.

    An edge that follows the previous one closer than a ramp starts where
    that one ends.
    """
    level = signal_edges[0][1]
    points = [(0.0, level * supply)]
    for crossing, level in signal_edges[1:]:
        begin = max(crossing - SOURCE_RAMP / 2, points[-1][0] + SOURCE_RAMP / 100)
        points.append((begin, (1 - level) * supply))
        points.append((begin + SOURCE_RAMP, level * supply))
    pairs = [f"{moment:.6e} {value:.4g}" for moment, value in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+     ".join(rows) + ")"


# =============================================================================
#  Deck
# =============================================================================

class Nodes:
    """SPICE node names for Verilog nets, unique without regard to case."""

    def __init__(self):
        self.names = {}
        self.taken = set(RESERVED)

    def __call__(self, net):
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "net"
            name = base
            count = 1
            while name.lower() in self.taken:
                count += 1
                name = f"{base}_{count}"
            self.taken.add(name.lower())
            self.names[net] = name
        return self.names[net]


def connectivity(netlist):
    """Alias of every net after the assigns; a port wins over a wire."""
    alias = {}

    def root(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for left, right in netlist["assigns"]:
        left, right = root(left), root(right)
        if left == right:
            continue
        if right in netlist["ports"] and left in netlist["ports"]:
            raise PowerError(f"the assign joins ports {left} and {right}")
        if right in netlist["ports"]:
            alias[left] = right
        else:
            alias[right] = left
    return root


def build_deck(netlist, cells, capacitance, signals, supply, stop, options):
    """Deck text and its counts from a parsed netlist, library and SPEF."""
    root = connectivity(netlist)
    node = Nodes()
    for port in sorted(netlist["ports"]):
        node(root(port))

    inputs = sorted(port for port, direction in netlist["ports"].items() if direction == "input")
    outputs = sorted(port for port, direction in netlist["ports"].items() if direction == "output")
    if sorted(inputs) != sorted(PORTS):
        raise PowerError(f"the netlist's inputs {inputs} are not the recorded {sorted(PORTS)}")
    if any(direction == "inout" for direction in netlist["ports"].values()):
        raise PowerError("the netlist has an inout port")
    for cell in (DRIVER, LOAD):
        if cell not in cells:
            raise PowerError(f"the cell library has no {cell}")

    # cells
    lines = []
    used = set()
    open_pins = 0
    simulated = 0
    instance_names = Nodes()
    for instance in netlist["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise PowerError(f"{instance['name']}: cell {cell} is not in the cell library")
        pins = cells[cell]["pins"]
        for pin in instance["pins"]:
            if pin not in pins[:-2]:
                raise PowerError(f"{instance['name']}: {cell} has no signal pin {pin}")

        # Cells with no devices (fill) are left out. Tie cells, decaps and
        # antenna diodes stay, since each leaks from VDDD.
        if cells[cell]["devices"] == 0:
            continue
        simulated += 1
        name = instance_names(instance["name"])
        terminals = []
        for pin in pins[:-2]:
            net = instance["pins"].get(pin)
            if net == "1'b0":
                terminals.append("0")
            elif net == "1'b1":
                terminals.append("vddd")
            elif net is None:
                open_pins += 1
                terminals.append(f"{name}_{pin}_open")
            else:
                net = root(net)
                used.add(net)
                terminals.append(node(net))
        lines.append(f"x{name} {' '.join(terminals)} vddd 0 {cell}")

    # net capacitance
    known = set(netlist["wires"]) | set(netlist["ports"])
    loads = {}
    for net, value in capacitance.items():
        if net not in known:
            raise PowerError(f"the SPEF net {net} is not in the netlist")
        loads[root(net)] = loads.get(root(net), 0.0) + value
    missing = sorted(net for net in used if net not in loads)
    if missing:
        raise PowerError(f"{len(missing)} nets have no *D_NET in the SPEF, first {missing[0]}")
    capacitors = []
    for net in sorted(loads, key=node):
        if net in used or net in netlist["ports"]:
            capacitors.append(f"c{node(net)} {node(net)} 0 {loads[net]:.6e}")

    # The recorded edges drive the ports through the flow's own driving cell,
    # so each port sees the slew that timing assumed, and the edges are the
    # crossings that the Icarus replay uses. A PWL of the recorded waveforms
    # would instead put a breakpoint at every one of their timepoints.
    sources = []
    for port in inputs:
        pin = node(root(port))
        sources.append(f"v{pin}_source {pin}_source 0 {pwl(signals[port], supply)}")
        sources.append(f"x{pin}_driver {pin} {pin}_source vhost 0 {DRIVER}")

    # output loads
    output_loads = []
    for port in outputs:
        pin = node(root(port))
        output_loads.append(f"c{pin}_host {pin} 0 {LOAD_CAP:.3e}")
        output_loads.append(f"x{pin}_host {pin}_host_output {pin} vhost 0 {LOAD}")

    # ngspice keeps vector names in lower case
    saves = " ".join(f"v({node(root(port)).lower()})" for port in outputs)
    start, window_stop = options["start"], options["stop"]
    deck = f"""* {netlist['module']}  routed SAR control on the kit's cell netlists
* A cell's nodes hold a few fC, below ngspice's default chgtol of 10 fC, so
* the truncation error bounded no step, and Newton failed on a too-small
* timestep at clock edges with Gear or trapezoidal integration and at every
* reltol tried. chgtol=1e-16 carried the first conversion through, where
* 1e-15 stopped as before. Every node also gets 1 TOhm to ground (rshunt),
* which draws about 2 nA from VDDD here.
.option num_threads=1 reltol={RELTOL:g} chgtol=1e-16 rshunt=1e12
.lib {MODELS}/cornerMOSlv.lib mos_{options['process']}
.lib {MODELS}/cornerDIO.lib dio_{options['process']}
.include {options['cells']}
.temp {options['temp']:g}

* ============================================================================
*  Supplies
* ============================================================================

* VDDD feeds the routed cells alone. The input drivers and the host loads sit
* on VHOST, so that their own current stays out of the figure.
vddd  vddd  0 {supply:.6g}
vhost vhost 0 {supply:.6g}

* ============================================================================
*  Recorded inputs through kit buffers
* ============================================================================

{chr(10).join(sources)}

* ============================================================================
*  Host loads on the outputs
* ============================================================================

{chr(10).join(output_loads)}

* ============================================================================
*  Routed cells
* ============================================================================

{chr(10).join(lines)}

* ============================================================================
*  Net capacitance
* ============================================================================

{chr(10).join(capacitors)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vddd#branch {saves}
tran 1n {stop:.6e} 0 {TMAX:.3e}
meas tran logic_charge integ vddd#branch from={start:.6e} to={window_stop:.6e}
wrdata supply_current.txt {CURRENT}
wrdata outputs.txt {saves}
rusage all
.endc
.end
"""
    counts = {
        "cells": len(netlist["instances"]),
        "cells_simulated": simulated,
        "nets": len({net for net in used} | {root(port) for port in netlist["ports"]}),
        "nets_with_capacitance": len(capacitors),
        "wire_capacitance_ff": sum(loads.values()) * 1e15,
        "open_pins": open_pins,
    }
    return deck, counts, node


# =============================================================================
#  Power
# =============================================================================

def window_charge(times, currents, start, stop):
    """Charge in C of a current over [start, stop], trapezoids with linear ends."""
    if not times[0] <= start < stop <= times[-1]:
        raise PowerError(f"the window {start:g} to {stop:g} s is not inside the run, "
                         f"{times[0]:g} to {times[-1]:g} s")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment and times[index] > times[index - 1]:
                fraction = (moment - times[index - 1]) / (times[index] - times[index - 1])
                return currents[index - 1] + fraction * (currents[index] - currents[index - 1])
        return currents[-1]

    points = [(start, at(start))]
    points += [(moment, value) for moment, value in zip(times, currents) if start < moment < stop]
    points.append((stop, at(stop)))
    return sum(0.5 * (first[1] + second[1]) * (second[0] - first[0])
               for first, second in zip(points, points[1:]))


def mean_power_uw(path, supply, start, stop):
    """Mean power in uW that VDDD delivers over the window of a wrdata file.

    ngspice counts a source's current into its positive node, so a supply
    that delivers power carries a negative current.
    """
    times, (currents,) = gatepower.read_wrdata(path, [CURRENT], repeats=True)
    charge = window_charge(times, currents, start, stop)
    power = -charge * supply / (stop - start) * 1e6
    if power <= 0:
        raise PowerError(f"VDDD delivers no power in the window ({power:.4g} uW)")
    return power, charge


def conversions(signal_edges, start, stop):
    """Falls of CLK, the starts of conversion, inside the window."""
    count = sum(1 for moment, level in signal_edges[1:] if level == 0 and start <= moment < stop)
    if count == 0:
        raise PowerError("CLK does not fall inside the window")
    return count


# =============================================================================
#  Run
# =============================================================================

def run_deck(folder, deck):
    """Runs the deck in batch mode; returns its output, CPU seconds and retries."""

    # The kit's compact models load from OSDI before the deck is read
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\nset numdgt=12\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"):
            handle.write(f"osdi {os.path.join(OSDI, model)}\n")

    path = os.path.join(folder, "gatespice.sp")
    cpu = 0.0
    retries = 0
    for reltol in (None,) + RETRIES:
        text = deck if reltol is None else deck.replace("\n.control\n", f"\n.option reltol={reltol:g}\n.control\n", 1)
        with open(path, "w") as handle:
            handle.write(text)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", "gatespice.sp"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = os.times()
        cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        if "timestep too small" not in result.stdout.lower() or reltol == RETRIES[-1]:
            break
        with open(os.path.join(folder, f"gatespice.stop{retries + 1}.log"), "w") as handle:
            handle.write(result.stdout)
        retries += 1

    with open(os.path.join(folder, "gatespice.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise PowerError(f"ngspice failed (exit {result.returncode}); see {folder}/gatespice.log")
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix|failed to load|cannot open|"
                     r"unknown subckt|could not find", line, re.IGNORECASE):
            raise PowerError(f"ngspice reported '{line.strip()}'; see {folder}/gatespice.log")
    return result.stdout, cpu, retries


def reread(folder, deck):
    """Output and retries of a finished run whose deck matches this one."""
    try:
        with open(os.path.join(folder, "gatespice.sp")) as handle:
            ran = handle.read()
        with open(os.path.join(folder, "gatespice.log")) as handle:
            output = handle.read()
    except OSError as error:
        raise PowerError(f"no finished run in {folder}: {error}")
    retries = len([name for name in os.listdir(folder) if re.fullmatch(r"gatespice\.stop\d+\.log", name)])
    if re.sub(r"\n\.option reltol=\S+\n", "\n", ran) != deck:
        raise PowerError(f"the deck in {folder} is not the one these inputs give")
    if "timestep too small" in output.lower():
        raise PowerError(f"the run in {folder} stopped on a too-small timestep")
    return output, None, retries


def output_codes(path, node, supply, start, stop):
    """DOUT at each DONE rise inside the window, from the run's outputs."""
    dout = [f"v({node(f'DOUT[{bit}]').lower()})" for bit in range(9, -1, -1)]
    done = f"v({node('DONE').lower()})"
    times, columns = gatepower.read_wrdata(path, [done] + dout, repeats=True, subset=True)
    codes = []
    for moment, level in gatepower.edges(times, columns[0], supply)[1:]:
        if level == 1 and start <= moment < stop:
            index = min(range(len(times)), key=lambda i: abs(times[i] - moment))
            bits = "".join("1" if column[index] > supply / 2 else "0" for column in columns[1:])
            codes.append(int(bits, 2))
    return codes


def main():
    parser = argparse.ArgumentParser(description="Routed SAR control power in ngspice")
    parser.add_argument("--netlist", required=True, help="routed Verilog netlist (6_final.v)")
    parser.add_argument("--spef", required=True, help="routed parasitics (6_final.spef)")
    parser.add_argument("--inputs", required=True, help="logic_inputs.txt of a power bench run")
    parser.add_argument("--start", required=True, type=float, help="window start in s")
    parser.add_argument("--stop", required=True, type=float, help="window stop in s")
    parser.add_argument("--out", required=True, help="run folder for the deck and its results")
    parser.add_argument("--cells", default=CELLS, help="standard-cell SPICE library")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", default=27.0, type=float)
    parser.add_argument("--deck-only", action="store_true", help="write the deck and stop")
    parser.add_argument("--reread", action="store_true",
                        help="read the finished run in --out again instead of running ngspice")
    arguments = parser.parse_args()

    try:
        if not 0 <= arguments.start < arguments.stop:
            raise PowerError(f"window {arguments.start} to {arguments.stop} s is empty")
        cells = read_cells(arguments.cells)
        netlist = read_netlist(arguments.netlist)
        capacitance = read_spef(arguments.spef)
        supply, signals, recorded = input_edges(arguments.inputs)
        if arguments.stop > recorded:
            raise PowerError(f"the window ends at {arguments.stop:g} s, the recording at {recorded:g} s")
        options = {"start": arguments.start, "stop": arguments.stop, "process": arguments.process,
                   "temp": arguments.temp, "cells": os.path.abspath(arguments.cells)}
        deck, counts, node = build_deck(netlist, cells, capacitance, signals, supply,
                                        arguments.stop, options)
        os.makedirs(arguments.out, exist_ok=True)
        if arguments.deck_only:
            with open(os.path.join(arguments.out, "gatespice.sp"), "w") as handle:
                handle.write(deck)
            for name, value in counts.items():
                print(f"{name} = {value:.6g}")
            return

        folder = arguments.out
        wall = time.time()
        if arguments.reread:
            output, cpu, retries = reread(folder, deck)
        else:
            output, cpu, retries = run_deck(folder, deck)
        wall = time.time() - wall
        power, charge = mean_power_uw(os.path.join(folder, "supply_current.txt"), supply,
                                      arguments.start, arguments.stop)
        measured = re.findall(r"^logic_charge\s*=\s*(\S+)", output, re.MULTILINE)
        if len(measured) != 1:
            raise PowerError("ngspice printed no logic_charge")
        if abs(float(measured[0]) - charge) > 0.005 * abs(charge):
            raise PowerError(f"ngspice integrates {measured[0]} C, the script {charge:.6g} C")
        count = conversions(signals["CLK"], arguments.start, arguments.stop)
        codes = output_codes(os.path.join(folder, "outputs.txt"), node, supply,
                             arguments.start, arguments.stop)
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in counts.items():
        print(f"{name} = {value:.6g}")
    print(f"vddd_v = {supply:.6g}")
    print(f"window_start_s = {arguments.start:.6g}")
    print(f"window_stop_s = {arguments.stop:.6g}")
    print(f"conversions = {count}")
    print(f"codes = {' '.join(str(code) for code in codes)}")
    print(f"logic_spice_uw = {power:.6g}")
    print(f"energy_per_conversion_pj = {power * (arguments.stop - arguments.start) / count * 1e6:.6g}")
    print(f"sim_retries = {retries}")
    if cpu is not None:
        print(f"ngspice_cpu_s = {cpu:.1f}")
        print(f"ngspice_wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
