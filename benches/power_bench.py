#!/usr/bin/env python3
# =============================================================================
#  power_bench.py   converter power with the routed SAR control
# =============================================================================

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import benchrun
import gatepower

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBERTY   = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
RESULTS   = os.path.join(benchrun.ROOT, "build/flow/results/ihp-sg13g2/cassar_sar/base")
CELLS     = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

PORTS     = ["CLK", "RST_N", "READY", "DEC"]
VECTORS   = ["v(vddd)", "v(clk)", "v(rst_n)", "v(xadc.ready)", "v(xadc.dec)"]


def need(path):
    if not os.path.isfile(path):
        raise benchrun.BenchError(f"missing {path} (run make flow)")
    return path


def tool(command, folder, log):
    """Runs a tool in the run folder; a non-zero exit fails the bench."""
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise benchrun.BenchError(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return result.stdout


# =============================================================================
#  Gate-level run
# =============================================================================

def replay(folder, recording, start, stop):
    """Routed netlist and RTL driven by the recorded inputs; returns the edges."""
    times, columns = gatepower.read_wrdata(recording, VECTORS)
    supply = columns[0][-1]
    if not 0.9 < supply < 1.5:
        raise gatepower.PowerError(f"VDDD ends at {supply} V in {recording}")
    signals = {port: gatepower.edges(times, values, supply)
               for port, values in zip(PORTS, columns[1:])}

    # An input that never moves in the window would leave its logic idle
    for port in ("CLK", "READY", "DEC"):
        inside = [time for time, _ in signals[port][1:] if start <= time < stop]
        if not inside:
            raise gatepower.PowerError(f"{port} has no edge between {start} and {stop} s")

    with open(os.path.join(folder, "stimulus.svh"), "w") as handle:
        handle.write(f"`define WINDOW_START {start * 1e9:.4f}\n")
        handle.write(f"`define WINDOW_STOP  {stop * 1e9:.4f}\n")
        handle.write(gatepower.stimulus(signals, times[-1]))

    # Icarus refuses the kit models' ifnone on edge-sensitive paths, so the
    # run copy drops those lines. Every path delay in them is zero.
    with open(os.path.join(CELLS, "sg13g2_stdcell.v")) as handle:
        models = handle.read()
    with open(os.path.join(folder, "cells.v"), "w") as handle:
        handle.write(re.sub(r"^\s*ifnone\s*\n", "", models, flags=re.MULTILINE))
    shutil.copy(os.path.join(CELLS, "sg13g2_udp.v"), os.path.join(folder, "udp.v"))

    with open(need(os.path.join(RESULTS, "6_final.v"))) as handle:
        netlist = handle.read()
    renamed, count = re.subn(r"^module cassar_sar \(", "module cassar_sar_routed (", netlist,
                             flags=re.MULTILINE)
    if count != 1:
        raise benchrun.BenchError("the routed netlist does not hold module cassar_sar once")
    with open(os.path.join(folder, "routed.v"), "w") as handle:
        handle.write(renamed)

    tool(["iverilog", "-g2012", "-o", "replay.vvp", "-I", ".",
          os.path.join(benchrun.ROOT, "benches/power_tb.sv"), "routed.v",
          os.path.join(benchrun.ROOT, "rtl/cassar_sar.sv"), "cells.v", "udp.v"],
         folder, "iverilog.log")
    output = tool(["vvp", "-n", "replay.vvp"], folder, "replay.log")
    checks = benchrun.figure(output, "checks")
    mismatches = benchrun.figure(output, "mismatches")
    if checks < 1:
        raise gatepower.PowerError("the replay compared no outputs")
    if mismatches != 0:
        raise gatepower.PowerError(f"the routed netlist and the RTL differ at {mismatches:.0f} of "
                                   f"{checks:.0f} checks; see replay.log")
    return signals


# =============================================================================
#  Power of the routed netlist
# =============================================================================

def logic_power(folder, signals, start, stop):
    # OpenSTA gives a clock net, and every net that the clock reaches through
    # gates, the activity of its clock's period and not that of the VCD. The
    # sequence flops' clocks are READY gated by their own next change, so a
    # clock on READY would lend its rate to all of them. The session defines
    # only a virtual clock, which report_power needs, and every net takes
    # its activity from the VCD.
    ready_period, _ = gatepower.clock_period_ns(signals["READY"], start, stop)
    clk_period, _ = gatepower.clock_period_ns(signals["CLK"], start, stop)
    script = f"""
read_liberty {need(LIBERTY)}
read_verilog {need(os.path.join(RESULTS, "6_final.v"))}
link_design cassar_sar
create_clock -name conversion -period {clk_period:.4f}
read_spef {need(os.path.join(RESULTS, "6_final.spef"))}
read_vcd -scope power_tb/routed activity.vcd
report_activity_annotation
report_power -digits 6
puts "end of script"
"""
    with open(os.path.join(folder, "logic_power.tcl"), "w") as handle:
        handle.write(script)
    output = tool(["sta", "-no_splash", "-exit", "logic_power.tcl"], folder, "logic_power.log")
    if not re.search(r"^end of script$", output, re.MULTILINE) or re.search(r"^Error", output, re.MULTILINE):
        raise gatepower.PowerError("the power session stopped early; see logic_power.log")
    annotated, unannotated = gatepower.vcd_annotation(output)
    if annotated == 0 or unannotated != 0:
        raise gatepower.PowerError(f"{annotated} pins annotated from the VCD, {unannotated} left out")
    print(f"ready_period_ns = {ready_period:.6g}")
    print(f"vcd_pins = {annotated}")
    return gatepower.total_power_uw(output)


def main():
    header, netlist, folder = benchrun.environment()
    circuit = benchrun.circuit(folder)
    deck = os.path.join(benchrun.ROOT, "benches/power.sp")
    output = benchrun.run_segments("power", deck, {"CIRCUIT": circuit}, 1, folder, header, netlist)[0]
    parts = {name: benchrun.figure(output, name) for name in ("analog_uw", "interface_uw", "reference_uw")}
    start = benchrun.figure(output, "window_start_s")
    stop = benchrun.figure(output, "window_stop_s")

    recording = os.path.join(benchrun.segment_folder(folder, "power", 0), "logic_inputs.txt")
    try:
        signals = replay(folder, recording, start, stop)
        gatepower.vcd_changes(os.path.join(folder, "activity.vcd"), start, stop)
        logic = logic_power(folder, signals, start, stop)
    except gatepower.PowerError as error:
        raise benchrun.BenchError(str(error))

    for name, value in parts.items():
        print(f"{name} = {value:.6g}")
    print(f"logic_uw = {logic:.6g}")
    print(f"total_uw = {sum(parts.values()) + logic:.6g}")
    print(f"sim_retries = {benchrun.retries}")


if __name__ == "__main__":
    benchrun.main_guard(main)
