# =============================================================================
#  test_crossings.tcl   tests of the crossings report generator
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases crossings]
set script [file join $root scripts crossings.tcl]
source $script

# Scratch files away from the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 test_crossings_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc rows {name} {
    global cases
    return [crossings::read_rows [file join $cases $name]]
}

# Line of one figure among the lines of a crossing
proc pick {lines bench figure {limit *}} {
    foreach line $lines {
        if {[dict get $line bench] eq $bench && [dict get $line figure] eq $figure
                && [string match $limit [dict get $line limit]]} {
            return $line
        }
    }
    error "no line $bench $figure"
}

# Rows for the settle margin
proc settle {delay up down} {
    set rows [dict create]
    foreach {name value} [list crossing_comparator_tsettle_ns $delay crossing_driver_settle_up_ns $up \
                              crossing_driver_settle_dn_ns $down] {
        set status "met on the schematic"
        if {$value eq ""} {
            set status "not measured"
        }
        dict set rows $name [dict create status $status reason {} value $value least $value \
                                 greatest $value limit "at most 250"]
    }
    return $rows
}

# =============================================================================
#  Rows of the tool
# =============================================================================

test rows-1 {rows are read by name with value, range and limit} -body {
    set rows [rows rows_mixed.log]
    list [dict size $rows] [dict get $rows crossing_cmpnoise_noise_uv_rms value] \
        [dict get $rows trimmed_offset least] [dict get $rows trimmed_offset greatest] \
        [dict get $rows trimmed_offset limit] [dict get $rows crossing_comparator_dec_pos value]
} -result {13 167.7983 -0.12 0.41 {at least -0.8, at most 0.8} 0}

test rows-2 {a row with no value keeps the reason alone} -body {
    set rows [rows rows_mixed.log]
    list [dict get $rows crossing_comparator_tcycle_ns status] \
        [dict get $rows crossing_comparator_tcycle_ns reason]
} -result {{not measured} {ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.52571e-07, timestep = 6.25e-22: trouble with node "en", tran simulation(s) aborted}}

test rows-3 {a row line of another shape fails} -body {
    rows rows_garbled.log
} -returnCodes error -match glob -result {*unreadable line*}

test rows-4 {a row given twice fails} -body {
    rows rows_twice.log
} -returnCodes error -match glob -result {*twice*}

test rows-5 {an unknown status fails} -body {
    rows rows_status.log
} -returnCodes error -match glob -result {*unknown status*}

test rows-6 {a missing log fails} -body {
    rows absent.log
} -returnCodes error -match glob -result {no log *}

test rows-7 {a log without rows gives none} -setup {
    set path [makeFile "SIGNOFF ERROR: no such bench" empty.log]
} -body {
    dict size [crossings::read_rows $path]
} -cleanup {
    removeFile empty.log
} -result 0

test rows-8 {a reason names project files from the project root} -setup {
    set text "row crossing_trim_trim_code, not measured: 1 of 2 runs gave no value: at ff_wcs sample 2,"
    append text " error: ngspice reported 'Error' in [pwd]/build/trim/cmpnoise.sp; see [pwd]/build/command.log"
    set path [makeFile $text absolute.log]
} -body {
    dict get [crossings::read_rows $path] crossing_trim_trim_code reason
} -cleanup {
    removeFile absolute.log
} -result {error: ngspice reported 'Error' in build/trim/cmpnoise.sp}

# =============================================================================
#  Results
# =============================================================================

test result-1 {each status maps to its result} -body {
    list [crossings::result row "met on the schematic"] \
        [crossings::result row "missed on the schematic"] \
        [crossings::result budget "met on the schematic"] \
        [crossings::result budget "missed on the schematic"] \
        [crossings::result function "missed on the schematic"] \
        [crossings::result figure "measured on the schematic"]
} -result {pass fail {within budget} {outside budget} fail figure}

test result-2 {no value is never a pass} -body {
    list [crossings::result row "not measured"] [crossings::result budget ""] \
        [crossings::result figure "not measured"]
} -result {{failed to run} {failed to run} {failed to run}}

test result-3 {a status of another kind is not a pass} -body {
    list [crossings::result row "measured on the schematic"] \
        [crossings::result figure "met on the schematic"] \
        [crossings::failed [crossings::result row skipped]]
} -result {{unread status} {unread status} 1}

# =============================================================================
#  Settle margin
# =============================================================================

test margin-1 {the slower edge counts, rising slower} -body {
    crossings::settle_margin [settle 100 60 40]
} -result 40

test margin-2 {the slower edge counts, falling slower} -body {
    crossings::settle_margin [settle 100 40 60]
} -result 40

test margin-3 {a driver slower than the delay reads negative} -body {
    crossings::settle_margin [settle 50 40 120]
} -result -70

test margin-4 {a missing or failed figure gives no value} -body {
    set rows [settle 100 60 40]
    dict unset rows crossing_driver_settle_dn_ns
    list [crossings::settle_margin $rows] [crossings::settle_margin [settle "" 60 40]] \
        [crossings::settle_margin [settle 100 nan 40]] [crossings::settle_margin [dict create]]
} -result {{} {} {} {}}

# =============================================================================
#  Lines of a crossing
# =============================================================================

test lines-1 {rows, budgets, functions and figures take their results} -body {
    set lines [crossings::lines ss_bcs [rows rows_mixed.log]]
    list [dict get [pick $lines sampler sfdr_db "*, row *"] result] \
        [dict get [pick $lines sampler sfdr_db "*, budget *"] result] \
        [dict get [pick $lines sampler sndr_db] result] \
        [dict get [pick $lines cmpnoise noise_uv_rms] value] \
        [dict get [pick $lines comparator dec_pos] result] \
        [dict get [pick $lines "driver, comparator" settle_margin_ns] value]
} -result {fail {outside budget} figure {167.7983 uV} fail {40 ns}}

test lines-2 {seeded figures show their range and the row's limit} -body {
    set line [pick [crossings::lines ss_bcs [rows rows_mixed.log]] trim residual_mv]
    list [dict get $line value] [dict get $line limit] [dict get $line result]
} -result {{-0.12 to 0.41 mV} {at least -0.8, at most 0.8 mV, row trimmed_offset} pass}

test lines-3 {a bench with no value shows as failed with its reason} -body {
    set line [pick [crossings::lines ss_bcs [rows rows_mixed.log]] comparator tcycle_ns]
    list [dict get $line value] [dict get $line result] [string range [dict get $line reason] 0 35]
} -result {{no value} {failed to run} {ngspice: doAnalyses: TRAN:  Timestep}}

test lines-4 {a row missing from the log fails} -body {
    set lines [crossings::lines ss_bcs [rows rows_mixed.log]]
    list [dict get [pick $lines comparator tdec_ns] result] \
        [dict get [pick $lines comparator tdec_ns] reason] [dict get [pick $lines trim trim_code] value]
} -result {{failed to run} {signoff sim printed no such row} {30 to 35}}

test lines-5 {no rows at all fail every figure} -body {
    set lines [crossings::lines ss_bcs [dict create]]
    set passed 0
    foreach line $lines {
        incr passed [expr {![crossings::failed [dict get $line result]]}]
    }
    list [llength $lines] $passed
} -result {25 0}

test lines-6 {lines are ordered by figure, then crossing} -body {
    set lines [concat [crossings::lines ff_wcs [dict create]] [crossings::lines ss_cold [dict create]]]
    set first {}
    foreach line [lrange [crossings::ordered $lines] 0 3] {
        lappend first [dict get $line bench]/[dict get $line figure]/[dict get $line crossing]
    }
    set first
} -result {ron/ron_max_ohm/ss_cold ron/ron_max_ohm/ff_wcs sampler/sfdr_db/ss_cold sampler/sfdr_db/ff_wcs}

# =============================================================================
#  Configuration and document
# =============================================================================

test lines-7 {the settle margin follows the comparator figures} -body {
    set benches {}
    foreach line [crossings::ordered [crossings::lines ss_cold [dict create]]] {
        lappend benches [dict get $line bench]
    }
    set place [lsearch $benches "driver, comparator"]
    list [lindex $benches [expr {$place - 1}]] [lindex $benches [expr {$place + 1}]]
} -result {comparator cmpnoise}

test config-1 {four crossings, locked rows left alone} -body {
    set text [crossings::config_text]
    list [regexp -all {\[\[corner\]\]} $text] [regexp {"sampler_sfdr"} $text] \
        [regexp {"trimmed_offset"} $text] [regexp -all {stretch = true} $text] \
        [regexp -all {samples = 2} $text] [regexp {include = "signoff/cassar.toml"} $text]
} -result {4 0 0 22 4 1}

test document-1 {misses are listed, a failed bench once for each reason} -body {
    set lines [crossings::lines ss_bcs [rows rows_mixed.log]]
    set text [crossings::document [crossings::ordered $lines] 12.3]
    list [string match "<!-- Generated by scripts/crossings.tcl*" $text] \
        [regexp {sampler sfdr_db at ss_bcs: fail with 58.2 dB} $text] \
        [regexp -all {comparator at ss_bcs: failed to run \(ngspice} $text] \
        [regexp {12.3 CPU-min} $text] [regexp {Every figure comes from the schematic} $text]
} -result {1 1 1 1 1}

test document-2 {a clean run says so} -body {
    set line [dict create bench cmpnoise figure noise_uv_rms crossing ss_bcs value "160 uV" \
                  limit "at most 200 uV" result "within budget" order 0]
    regexp {Every figure met} [crossings::document [list $line] 1.0]
} -result 1

test source-1 {sourcing runs nothing} -body {
    set child [interp create]
    $child eval [list set argv0 other.tcl]
    $child eval [list source $script]
    set defined [$child eval {llength [info procs crossings::main]}]
    interp delete $child
    set defined
} -result 1

# =============================================================================
#  Summary
# =============================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
