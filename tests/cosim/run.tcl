#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl  d_cosim checks of the SAR control
# ----------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $here]]
set decks {reset stall segments12}
if {$argc > 0} {
    set decks $argv
}

set libraries [list [file join $root build cosim cassar_sar_cosim.so] \
                   [file join $root build cosim12 cassar_sar12_cosim.so]]
set spiceinit [file join /opt/pdk ihp-sg13g2 libs.tech ngspice .spiceinit]
set env(PDK)  ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set passed 0
set failed 0

proc fail {message} {
    global failed
    puts "FAIL $message"
    incr failed
}

# ============================================================================
# Deck preparation
# ============================================================================

# ngspice does not expand $ROOT, so it is replaced here and every file that
# the deck includes from the project is inlined, as sign-off does.
proc expand {path root} {
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [string first $root $name] == 0} {
            lappend lines "* inlined from $name"
            lappend lines [expand $name $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# ============================================================================
# Runs
# ============================================================================

foreach required [concat $libraries [list $spiceinit]] {
    if {![file exists $required]} {
        fail "missing $required"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found"
}

if {$failed == 0} {
    foreach deck $decks {
        set source [file join $here $deck.sp]
        set run    [file join $root build cosim-test $deck]
        file delete -force $run
        file mkdir $run
        if {![file exists $source]} {
            fail "$deck: deck $source missing"
            continue
        }
        file copy $spiceinit [file join $run .spiceinit]
        set handle [open [file join $run $deck.sp] w]
        puts $handle [expand $source $root]
        close $handle

        set log [file join $run $deck.log]
        set status [catch {
            exec sh -c "cd '$run' && ngspice -b $deck.sp > $deck.log 2>&1"
        }]

        set handle [open $log]
        set lines [split [read $handle] \n]
        close $handle
        set complete 0
        set checks 0
        set before $failed
        foreach line $lines {
            if {[regexp {^PASS (.*)$} $line -> text]} {
                puts "PASS $deck: $text"
                incr passed
                incr checks
            } elseif {[regexp {^FAIL (.*)$} $line -> text]} {
                fail "$deck: $text"
                incr checks
            } elseif {$line eq "checks complete"} {
                set complete 1
            } elseif {[regexp -nocase {d_cosim failed|cannot open shared} $line]} {
                fail "$deck: $line"
            }
        }

        # a deck that stops early, or exits non-zero without a FAIL, fails
        if {$checks == 0 || !$complete} {
            fail "$deck: incomplete run, see $log"
        } elseif {$status && $failed == $before} {
            fail "$deck: ngspice exited non-zero, see $log"
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
