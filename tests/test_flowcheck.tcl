# =============================================================================
#  test_flowcheck.tcl   known-answer tests of scripts/flowcheck.tcl
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases flow]
source [file join $root scripts flowcheck.tcl]

proc case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# =============================================================================
#  Routing report and log
# =============================================================================

test drc-three {three blocks of two types} -body {
    flowcheck::drc_count [case drc_three.rpt]
} -result 3

test drc-empty {an empty report is a clean route} -body {
    flowcheck::drc_count [case drc_empty.rpt]
} -result 0

test drc-garbled {a line outside a block fails} -body {
    flowcheck::drc_count [case drc_garbled.rpt]
} -returnCodes error -match glob -result {unreadable line*}

test route-log-last {the last iteration's count, not the first} -body {
    flowcheck::route_log_count [case route_two.log]
} -result 2

test route-log-none {a log without a count fails} -body {
    flowcheck::route_log_count [case route_none.log]
} -returnCodes error -match glob -result {no violation count*}

# =============================================================================
#  Antenna check
# =============================================================================

test antenna-pins {the larger of the net and pin counts} -body {
    flowcheck::antenna_count [case antenna_two_five.log]
} -result 5

test antenna-no-nets {a missing net count fails} -body {
    flowcheck::antenna_count [case antenna_no_nets.log]
} -returnCodes error -match glob -result {no antenna net count}

# =============================================================================
#  Slack
# =============================================================================

test slack-hold-worse {hold is the worse of the two} -body {
    flowcheck::slack [case slack_hold_worse.log]
} -result {1.2589 0.4437 0.4437}

test slack-setup-negative {negative setup in reversed order keeps its sign} -body {
    flowcheck::slack [case slack_setup_negative.log]
} -result {-0.3000 0.9000 -0.3}

test slack-unconstrained {an unconstrained design fails} -body {
    flowcheck::slack [case slack_unconstrained.log]
} -returnCodes error -match glob -result {setup_ns of 1e+30 ns*}

test slack-no-hold {a missing hold line fails} -body {
    flowcheck::slack [case slack_no_hold.log]
} -returnCodes error -match glob -result {expected one line 'hold_ns*}

test slack-garbled {a word for a number fails} -body {
    flowcheck::slack [case slack_garbled.log]
} -returnCodes error -match glob -result {hold_ns is not a number*}

# The suite fails the command when any test fails
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
