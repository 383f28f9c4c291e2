#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_bench.tcl  slack and violations of the routed SAR control
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flowcheck.tcl]

set flowHome [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set libraries [file join $flowHome platforms ihp-sg13g2 lib]
set results   [file join $root build flow results ihp-sg13g2 cassar_sar base]
set reports   [file join $root build flow reports ihp-sg13g2 cassar_sar base]
set logs      [file join $root build flow logs ihp-sg13g2 cassar_sar base]
set folder    [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow-bench]}]
file mkdir $folder

proc need {path} {
    if {![file isfile $path]} {
        puts stderr "error: missing $path (run make flow)"
        exit 1
    }
    return $path
}

proc slurp {path} {
    set handle [open [need $path]]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a tool on a script written into the run folder. Neither sta nor
# openroad exits non-zero when a sourced command fails, so every script ends
# by printing a marker, and a run without it fails.
proc tool {name command script} {
    global folder
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle "$script\nputs \"end of script\""
    close $handle
    if {[catch {exec {*}$command $path 2>@1} output]} {
        puts stderr "error: $name failed:\n$output"
        exit 1
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    if {![regexp -line {^end of script$} $output] || [regexp -line {^Error} $output]} {
        puts stderr "error: $name stopped early; see [file join $folder $name.log]"
        exit 1
    }
    return $output
}

# ============================================================================
# Slack, one corner a session
# ============================================================================

# Cells that the clock tree builder adds as dummy loads drive no net, so they
# are the only drivers allowed to lack parasitics.
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
foreach {corner library} $corners {
    set output [tool sta_$corner [list sta -no_splash -exit] [subst {
read_liberty [need [file join $libraries $library]]
read_verilog [need [file join $results 6_final.v]]
link_design cassar_sar
read_sdc [need [file join $root flow constraint.sdc]]
set_propagated_clock \[all_clocks\]
read_spef [need [file join $results 6_final.spef]]

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation \[sta::redirect_string_end\]
foreach line \[split \$annotation \\n\] {
    set pin \[string trim \$line\]
    if {\$pin eq "" || \[string match Found* \$pin\]} continue
    if {\[\[get_pins \$pin\] net\] ne "NULL"} {
        puts "Error: \$pin drives a net without parasitics"
    }
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_ns = \[worst_slack -max\]"
puts "hold_ns = \[worst_slack -min\]"
}]]
    if {[catch {flowcheck::slack $output} figures]} {
        puts stderr "error: $corner corner: $figures"
        exit 1
    }
    lassign $figures setup hold worst
    puts [format "setup_%s_ns = %.4f" $corner $setup]
    puts [format "hold_%s_ns = %.4f" $corner $hold]
    puts [format "slack_%s_ns = %.4f" $corner $worst]
}

# ============================================================================
# Routing and antenna violations
# ============================================================================

# The router's report must agree with the count in its log
if {[catch {
    set drc [flowcheck::drc_count [slurp [file join $reports 5_route_drc.rpt]]]
    set logged [flowcheck::route_log_count [slurp [file join $logs 5_2_route.log]]]
} message]} {
    puts stderr "error: $message"
    exit 1
}
if {$drc != $logged} {
    puts stderr "error: the routing report lists $drc violations and its log $logged"
    exit 1
}

set output [tool antenna [list openroad -no_splash -no_init -exit] [subst {
read_db [need [file join $results 6_final.odb]]
check_antennas -verbose
}]]
if {[catch {flowcheck::antenna_count $output} antenna]} {
    puts stderr "error: $antenna"
    exit 1
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "violations = [expr {$drc + $antenna}]"
