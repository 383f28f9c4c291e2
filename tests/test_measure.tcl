# =============================================================================
#  test_measure.tcl   known-answer tests of scripts/measure.tcl
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases measure]
set script [file join $root scripts measure.tcl]
source $script

# Scratch files away from the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 test_measure_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# =============================================================================
#  Signal helpers
# =============================================================================

set pi        [expr {acos(-1.0)}]
set fs        100e3
set amplitude [expr {512.0 * pow(10.0, -1.0 / 20.0)}]

# Sine of $cycles per $count samples with harmonics {order dBc ...}
proc tone {count cycles phase {harmonics {}}} {
    global pi amplitude
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $cycles * $n / $count + $phase}]
        set x [expr {$amplitude * sin($angle)}]
        foreach {order dbc} $harmonics {
            set x [expr {$x + $amplitude * pow(10.0, $dbc / 20.0) * sin($order * $angle)}]
        }
        lappend record $x
    }
    return $record
}

# Ideal 10-bit offset-binary quantiser, transitions at whole codes
proc quantise {record} {
    set codes {}
    foreach x $record {
        lappend codes [expr {max(0, min(1023, int(floor($x + 512.0))))}]
    }
    return $codes
}

# Uniform noise of a fixed seed
proc noise {count rms seed} {
    set state $seed
    set values {}
    set scale [expr {$rms * sqrt(12.0)}]
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend values [expr {$scale * ($state / 2147483648.0 - 0.5)}]
    }
    return $values
}

proc add {a b} {
    set sum {}
    foreach x $a y $b {
        lappend sum [expr {$x + $y}]
    }
    return $sum
}

proc variance {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + ($x - $mean) ** 2}]
    }
    return [expr {$sum / [llength $values]}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Command line, returning {status stdout stderr}
proc cli {args} {
    global script
    set outputs [makeFile {} cli.out]
    set errors [makeFile {} cli.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $outputs 2> $errors} \
             message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set texts {}
    foreach path [list $outputs $errors] {
        set channel [open $path]
        lappend texts [string trimright [read $channel] \n]
        close $channel
    }
    removeFile cli.out
    removeFile cli.err
    return [list $status {*}$texts]
}

# Time-domain SNDR of a coherent record, from its projection on the tone
proc coherent_sndr {record cycles} {
    global pi
    set count [llength $record]
    set mean [expr {[tcl::mathop::+ {*}$record] / double($count)}]
    set in 0.0
    set quadrature 0.0
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $cycles * $n / $count}]
        set x [expr {[lindex $record $n] - $mean}]
        set in [expr {$in + 2.0 / $count * $x * cos($angle)}]
        set quadrature [expr {$quadrature + 2.0 / $count * $x * sin($angle)}]
    }
    set residue {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $cycles * $n / $count}]
        lappend residue [expr {[lindex $record $n] - $mean - $in * cos($angle)
                               - $quadrature * sin($angle)}]
    }
    return [expr {10.0 * log10(($in ** 2 + $quadrature ** 2) / 2.0 / [variance $residue])}]
}

# 21.09 kHz over 128 samples at 100 kS/s is 26.995 cycles
set cycles_128 [expr {21.09e3 * 128 / $fs}]

# =============================================================================
#  Spectrum
# =============================================================================

test spectrum-1 {DC, on-bin tone and Nyquist read c^2, A^2/2 and c^2} -body {
    set record {}
    for {set n 0} {$n < 32} {incr n} {
        lappend record [expr {3.0 + 2.0 * cos(2.0 * $pi * 5 * $n / 32) + cos($pi * $n)}]
    }
    set power [measure::spectrum $record]
    list [near [lindex $power 0] 9.0 1e-9] [near [lindex $power 5] 2.0 1e-9] \
         [near [lindex $power 16] 1.0 1e-9] \
         [near [tcl::mathop::+ {*}[lreplace $power 16 16]] 11.0 1e-9]
} -result {1 1 1 1}

test spectrum-2 {windowed lobe of an on-bin tone sums to A^2/2} -body {
    set power [measure::spectrum [tone 128 20 0.4] blackman]
    set lobe [tcl::mathop::+ {*}[lrange $power 16 24]]
    near $lobe [expr {$amplitude ** 2 / 2.0}] 1e-6
} -result 1

test spectrum-3 {window ends and centre} -body {
    set weights [measure::window 128]
    list [near [lindex $weights 0] 0.00006 1e-9] [near [lindex $weights 64] 1.0 1e-12]
} -result {1 1}

test spectrum-4 {1024-point windowed lobe at bin 215 holds the whole tone} -body {
    set power [measure::spectrum [tone 1024 215 0.3] blackman]
    set lobe [tcl::mathop::+ {*}[lrange $power 211 219]]
    set rest [expr {[tcl::mathop::+ {*}$power] - $lobe}]
    list [llength $power] [near $lobe [expr {$amplitude ** 2 / 2.0}] 1e-6] \
         [expr {$rest < 1e-9 * $lobe}]
} -result {513 1 1}

# =============================================================================
#  Windowed SNDR and SFDR, 21.09 kHz over 128 samples
# =============================================================================

foreach phase {0.0 1.1 2.5} {
    test window-ideal-$phase "ideal sine at phase $phase reads SFDR of at least 75 dB" -body {
        set result [measure::sine [tone 128 $cycles_128 $phase] 128 $fs 21.09e3 window]
        expr {[dict get $result sfdr_db] >= 75.0 && [dict get $result sndr_db] >= 75.0}
    } -result 1
}

# The planted tone lands in counted bins, so SNDR reads it scaled by 64/51
test window-h3 {third harmonic at -65 dBc reads 65 dB SFDR} -body {
    set result [measure::sine [tone 128 $cycles_128 0.3 {3 -65}] 128 $fs 21.09e3 window]
    list [near [dict get $result sfdr_db] 65.0 1.0] \
         [near [dict get $result sfdr_db] 65.0 0.05] \
         [near [dict get $result sndr_db] [expr {65.0 - 10.0 * log10(64.0 / 51.0)}] 0.05] \
         [dict get $result spur_order] [dict get $result spur_bin]
} -result {1 1 1 3 47}

test window-h2-larger {H2 -60 dBc, H3 -70 dBc: H2 sets SFDR} -body {
    set result [measure::sine [tone 128 $cycles_128 0.3 {2 -60 3 -70}] 128 $fs 21.09e3 window]
    list [near [dict get $result sfdr_db] 60.0 0.05] [dict get $result spur_order]
} -result {1 2}

test window-h3-larger {H2 -70 dBc, H3 -60 dBc: H3 sets SFDR} -body {
    set result [measure::sine [tone 128 $cycles_128 0.3 {2 -70 3 -60}] 128 $fs 21.09e3 window]
    list [near [dict get $result sfdr_db] 60.0 0.05] [dict get $result spur_order]
} -result {1 3}

test window-spur {non-harmonic spur at -68 dBc sets SFDR over an H3 at -72 dBc} -body {
    set record [tone 128 $cycles_128 0.3 {3 -72}]
    set spur {}
    for {set n 0} {$n < 128} {incr n} {
        lappend spur [expr {$amplitude * pow(10.0, -68.0 / 20.0) * sin(2.0 * $pi * 57.3 * $n / 128)}]
    }
    set result [measure::sine [add $record $spur] 128 $fs 21.09e3 window]
    list [near [dict get $result sfdr_db] 68.0 0.1] [dict get $result spur_order] \
         [expr {abs([dict get $result spur_bin] - 57) <= 1}]
} -result {1 0 1}

test window-noise {white noise of known rms reads its SNDR within 0.3 dB} -body {
    set values [noise 1024 2.0 12345]
    set expected [expr {10.0 * log10($amplitude ** 2 / 2.0 / [variance $values])}]
    set result [measure::sine [add [tone 1024 [expr {21.0e3 * 1024 / $fs}] 0.3] $values] \
                    1024 $fs 21.0e3 window]
    near [dict get $result sndr_db] $expected 0.3
} -result 1

# The samples repeat every 100, so the quantisation error is a set of lines
# rather than a floor. Against the known input this record's error reads
# 60.03 dB in the time domain.
test window-quantiser-1024 {ideal 10-bit quantiser at 21.00 kHz over 1024 samples} -body {
    set cycles [expr {21.0e3 * 1024 / $fs}]
    set input [tone 1024 $cycles 0.3]
    set codes [quantise $input]
    set error {}
    foreach code $codes x $input {
        lappend error [expr {$code - 511.5 - $x}]
    }
    set direct [expr {10.0 * log10($amplitude ** 2 / 2.0 / [variance $error])}]

    set result [measure::sine $codes 1024 $fs 21.0e3 window]
    puts [format "    ideal quantiser, 21.00 kHz, 1024 samples: SNDR %.2f dB, SFDR %.2f dB" \
              [dict get $result sndr_db] [dict get $result sfdr_db]]
    list [near $direct 60.03 0.01] [near [dict get $result sndr_db] $direct 0.5] \
         [near [dict get $result sndr_db] 60.31 0.01] [near [dict get $result sfdr_db] 67.60 0.01]
} -result {1 1 1 1}

test window-short-record {32 samples leave no room for the window's lobes} -body {
    measure::sine [tone 32 7 0.1] 32 $fs 21.875e3 window
} -returnCodes error -match glob -result {*too close to DC or Nyquist*}

# =============================================================================
#  Coherent SNDR, 7 cycles in 32 samples
# =============================================================================

# Time-domain SNDR of the case file, 62.945 dB, against 60.96 dB for the
# ideal quantiser on a long record
test coherent-quantiser {ideal 10-bit 7/32 record reads its time-domain SNDR} -body {
    set codes [measure::read_samples [file join $cases coherent_7of32.txt]]
    set same [expr {[lmap code $codes {expr {int($code)}}] eq [quantise [tone 32 7 [expr {$pi / 32}]]]}]
    set expected [coherent_sndr $codes 7]

    set result [measure::sine $codes 32 $fs 21.875e3 coherent]
    list $same [near $expected 62.945 0.001] [near [dict get $result sndr_db] $expected 1e-6]
} -result {1 1 1}

test coherent-h5 {fifth harmonic at -50 dBc folds to bin 3 and caps SNDR at 50 dB} -body {
    set clean [measure::sine [tone 32 7 0.1 {5 -50}] 32 $fs 21.875e3 coherent]
    set codes [quantise [tone 32 7 0.1 {5 -50}]]
    set coded [measure::sine $codes 32 $fs 21.875e3 coherent]
    list [near [dict get $clean sndr_db] 50.0 0.001] [dict get $clean spur_bin] \
         [dict get $clean spur_order] [expr {[dict get $coded sndr_db] <= 50.0}] \
         [near [dict get $coded sndr_db] [coherent_sndr $codes 7] 1e-6]
} -result {1 3 5 1 1}

test coherent-spurs {H2 and H3 of unequal size in both orders} -body {
    set first [measure::sine [tone 32 7 0.1 {2 -55 3 -62}] 32 $fs 21.875e3 coherent]
    set second [measure::sine [tone 32 7 0.1 {2 -62 3 -55}] 32 $fs 21.875e3 coherent]
    list [near [dict get $first sfdr_db] 55.0 0.001] [dict get $first spur_bin] \
         [near [dict get $second sfdr_db] 55.0 0.001] [dict get $second spur_bin]
} -result {1 14 1 11}

test coherent-noise {white noise of known rms reads its SNDR within 0.05 dB} -body {
    set values [noise 1024 2.0 777]
    set expected [expr {10.0 * log10($amplitude ** 2 / 2.0 / [variance $values])}]
    set result [measure::sine [add [tone 1024 215 0.3] $values] 1024 $fs \
                    [expr {215 * $fs / 1024}] coherent]
    near [dict get $result sndr_db] $expected 0.05
} -result 1

test coherent-not-coherent {26.995 cycles is refused} -body {
    measure::sine [tone 128 $cycles_128 0.1] 128 $fs 21.09e3 coherent
} -returnCodes error -match glob -result {*not coherent*}

# =============================================================================
#  Bad records
# =============================================================================

test bad-length {record one sample short fails} -body {
    measure::sine [lrange [tone 128 $cycles_128 0.3] 0 end-1] 128 $fs 21.09e3 window
} -returnCodes error -match glob -result {*127 samples, expected 128*}

test bad-length-long {record one sample long fails} -body {
    measure::sine [tone 129 $cycles_128 0.3] 128 $fs 21.09e3 window
} -returnCodes error -match glob -result {*129 samples, expected 128*}

test bad-garbled {garbled line fails with its line number} -body {
    measure::read_samples [file join $cases sine_garbled.txt]
} -returnCodes error -match glob -result {*line 40: not a number*}

test bad-nan {nan is not a sample} -setup {
    set path [makeFile "1\nnan\n3" nan.txt]
} -body {
    measure::read_samples $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*line 2: not a number*}

test bad-empty {empty file fails} -body {
    measure::read_samples [file join $cases empty.txt]
} -returnCodes error -match glob -result {empty file*}

test bad-missing {missing file fails} -body {
    measure::read_samples [file join $cases absent.txt]
} -returnCodes error -match glob -result {no such file*}

test bad-tone-nyquist {tone above Nyquist fails} -body {
    measure::sine [tone 128 $cycles_128 0.3] 128 $fs 60e3 window
} -returnCodes error -match glob -result {*outside the first Nyquist zone*}

test bad-tone-zero {tone at 0 Hz fails} -body {
    measure::sine [tone 128 $cycles_128 0.3] 128 $fs 0 window
} -returnCodes error -match glob -result {fin must be a positive number*}

test bad-tone-elsewhere {tone not at the stated frequency fails} -body {
    measure::sine [tone 128 $cycles_128 0.3] 128 $fs 40e3 window
} -returnCodes error -match glob -result {largest component is at bin 27*}

test bad-flat {record without a tone fails} -body {
    measure::sine [lrepeat 128 512.0] 128 $fs 21.09e3 window
} -returnCodes error -match glob -result {no tone*}

test bad-mode {unknown mode fails} -body {
    measure::sine [tone 128 $cycles_128 0.3] 128 $fs 21.09e3 hann
} -returnCodes error -match glob -result {unknown mode*}

# =============================================================================
#  Best-fit line
# =============================================================================

# Levels -7 ... 7 in steps of 2, so a bump d at i leaves d (1 - H_ii) there
proc hat_residuals {levels bumps} {
    set count [llength $levels]
    set mean [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set sxx 0.0
    foreach x $levels {
        set sxx [expr {$sxx + ($x - $mean) ** 2}]
    }
    set residuals {}
    foreach xi $levels di $bumps {
        set r $di
        foreach xj $levels dj $bumps {
            set r [expr {$r - (1.0 / $count + ($xi - $mean) * ($xj - $mean) / $sxx) * $dj}]
        }
        lappend residuals $r
    }
    return $residuals
}

proc bumped {levels bumps} {
    set pairs {}
    foreach x $levels d $bumps {
        lappend pairs [list $x [expr {512.0 + 64.0 * $x + $d}]]
    }
    return $pairs
}

set levels {-7 -5 -3 -1 1 3 5 7}

test linefit-exact {exact line gives 0} -body {
    set result [measure::linefit [bumped $levels {0 0 0 0 0 0 0 0}]]
    list [near [dict get $result error_lsb] 0.0 1e-9] [near [dict get $result slope] 64.0 1e-9] \
         [near [dict get $result offset] 512.0 1e-9]
} -result {1 1 1}

test linefit-bump {+2.5 LSB at index 2 is found with its sign} -body {
    set result [measure::linefit [bumped $levels {0 0 2.5 0 0 0 0 0}]]
    list [dict get $result index] [near [dict get $result signed_lsb] 2.0535714 1e-6]
} -result {2 1}

test linefit-dip {-2.5 LSB at index 5 is found with its sign} -body {
    set result [measure::linefit [bumped $levels {0 0 0 0 0 -2.5 0 0}]]
    set expected [lindex [hat_residuals $levels {0 0 0 0 0 -2.5 0 0}] 5]
    list [dict get $result index] [near [dict get $result signed_lsb] $expected 1e-9] \
         [expr {$expected < -2.0}]
} -result {5 1 1}

test linefit-order-1 {+1.0 at index 1 and -2.0 at index 6: the -2.0 wins} -body {
    set bumps {0 1.0 0 0 0 0 -2.0 0}
    set result [measure::linefit [bumped $levels $bumps]]
    list [dict get $result index] \
         [near [dict get $result signed_lsb] [lindex [hat_residuals $levels $bumps] 6] 1e-9]
} -result {6 1}

test linefit-order-2 {-2.0 at index 1 and +1.0 at index 6: the -2.0 wins} -body {
    set bumps {0 -2.0 0 0 0 0 1.0 0}
    set result [measure::linefit [bumped $levels $bumps]]
    list [dict get $result index] \
         [near [dict get $result signed_lsb] [lindex [hat_residuals $levels $bumps] 1] 1e-9]
} -result {1 1}

test linefit-few {two points fail} -body {
    measure::linefit {{0 512} {1 576}}
} -returnCodes error -match glob -result {*at least 3 points*}

test linefit-same-level {one level repeated fails} -body {
    measure::linefit {{0.1 512} {0.1 513} {0.1 514}}
} -returnCodes error -match glob -result {*two different levels*}

test linefit-garbage {non-numeric point fails} -body {
    measure::linefit {{0 512} {1 x} {2 640}}
} -returnCodes error -match glob -result {*not "level code"*}

test linefit-garbled-file {line with three fields fails} -body {
    measure::read_pairs [file join $cases linefit_garbled.txt]
} -returnCodes error -match glob -result {*line 3: expected "level code"*}

# =============================================================================
#  Command line
# =============================================================================

test cli-sndr {coherent record on the command line} -body {
    cli sndr [file join $cases coherent_7of32.txt] -n 32 -fs 100e3 -fin 21.875e3 -mode coherent
} -result [list 0 "sndr_db = 62.945\nsfdr_db = 67.041" {}]

# 512 + 640 x with +2.5 at x = -0.3: slope 640 - 0.75/1.68, offset 512 + 2.5/8
test cli-linefit {line error, gain and offset in volts and codes} -body {
    cli linefit [file join $cases linefit_bump.txt]
} -result [list 0 "fit_error_lsb = 2.0536\nfit_gain = 639.55357\nfit_offset_lsb = 0.001" {}]

# the same line read as 12-bit codes: offset (512.3125 - 2047.5) / 639.55357
test cli-linefit-12 {12-bit midscale} -body {
    cli linefit [file join $cases linefit_bump.txt] -bits 12
} -result [list 0 "fit_error_lsb = 2.0536\nfit_gain = 639.55357\nfit_offset_lsb = -2.400" {}]

test cli-linefit-bits {an 11-bit midscale exits non-zero} -body {
    lrange [cli linefit [file join $cases linefit_bump.txt] -bits 11] 0 1
} -result {1 {}}

test cli-short {127 samples for -n 128 exit non-zero} -body {
    lrange [cli sndr [file join $cases sine_127.txt] -n 128 -fs 100e3 -fin 21.09e3 -mode window] 0 1
} -result {1 {}}

test cli-garbled {garbled record exits non-zero with a message} -body {
    lassign [cli sndr [file join $cases sine_garbled.txt] -n 128 -fs 100e3 -fin 21.09e3 \
                 -mode window] status output message
    list $status $output [string match {*line 40*} $message]
} -result {1 {} 1}

test cli-empty {empty file exits non-zero} -body {
    lrange [cli sndr [file join $cases empty.txt] -n 128 -fs 100e3 -fin 21.09e3 -mode window] 0 1
} -result {1 {}}

test cli-missing {missing file exits non-zero} -body {
    lrange [cli linefit [file join $cases absent.txt]] 0 1
} -result {1 {}}

test cli-linefit-short {two points exit non-zero} -body {
    lrange [cli linefit [file join $cases linefit_short.txt]] 0 1
} -result {1 {}}

test cli-option {missing -mode exits non-zero} -body {
    lrange [cli sndr [file join $cases coherent_7of32.txt] -n 32 -fs 100e3 -fin 21.875e3] 0 1
} -result {1 {}}

test cli-source {sourcing runs no command line} -body {
    set child [interp create]
    $child eval [list set argv0 other.tcl]
    $child eval [list set argv [list linefit [file join $cases linefit_short.txt]]]
    $child eval [list source $script]
    set defined [$child eval {llength [info procs measure::sine]}]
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
