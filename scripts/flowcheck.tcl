# ----------------------------------------------------------------------------
# flowcheck.tcl  readers of the routed SAR control's reports
# ----------------------------------------------------------------------------
namespace eval flowcheck {}

# ============================================================================
# Routing and antenna violations
# ============================================================================

# Detailed routing writes one block a violation, opened by its type line.
# An empty report means none; any line outside a block is an error.
proc flowcheck::drc_count {text} {
    set count 0
    set expect type
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match {violation type:*} $line]} {
            incr count
            set expect body
        } elseif {$expect eq "body" && [regexp {^(srcs|bbox|layer|comment|cutcls):?} $line]} {
            continue
        } else {
            error "unreadable line in the routing report: $line"
        }
    }
    return $count
}

# Count that the router gave after its last iteration
proc flowcheck::route_log_count {text} {
    set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the routing log"
    }
    return [lindex $counts end]
}

# check_antennas: nets and pins that break the ratio rules; the worse counts
proc flowcheck::antenna_count {text} {
    if {![regexp {ANT-0002\] Found ([0-9]+) net violations} $text -> nets]} {
        error "no antenna net count"
    }
    if {![regexp {ANT-0001\] Found ([0-9]+) pin violations} $text -> pins]} {
        error "no antenna pin count"
    }
    return [expr {max($nets, $pins)}]
}

# ============================================================================
# Slack
# ============================================================================

# Lines "setup_ns = X" and "hold_ns = Y" from one OpenSTA session. Returns
# {setup hold worst}. An unconstrained design reads as a huge slack, so
# anything beyond a microsecond of either sign is refused.
proc flowcheck::slack {text} {
    set values {}
    foreach name {setup_ns hold_ns} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "expected one line '$name = number'"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {abs($value) > 1000} {
            error "$name of $value ns: no constrained path"
        }
        lappend values $value
    }
    lassign $values setup hold
    return [list $setup $hold [expr {min($setup, $hold)}]]
}
