# =============================================================================
#  measure.tcl   spectrum, SNDR, SFDR and best-fit line error
# =============================================================================

package require Tcl 8.6
package require math::fourier

namespace eval measure {
    # 4-term Blackman-Harris
    variable bh4    {0.35875 0.48829 0.14128 0.01168}
    variable lobe   4
    variable orders 10
}

# =============================================================================
#  Input files
# =============================================================================

proc measure::is_number {text} {
    # string is double also takes nan, inf and hex, which no record may hold
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

proc measure::read_lines {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        lappend lines $number $line
    }
    if {[llength $lines] == 0} {
        error "empty file: $path"
    }
    return $lines
}

proc measure::read_samples {path} {
    set samples {}
    foreach {number line} [read_lines $path] {
        if {![is_number $line]} {
            error "$path line $number: not a number: \"$line\""
        }
        lappend samples [expr {double($line)}]
    }
    return $samples
}

proc measure::read_pairs {path} {
    set pairs {}
    foreach {number line} [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![is_number [lindex $fields 0]]
                || ![is_number [lindex $fields 1]]} {
            error "$path line $number: expected \"level code\": \"$line\""
        }
        lappend pairs [list [expr {double([lindex $fields 0])}] \
                           [expr {double([lindex $fields 1])}]]
    }
    return $pairs
}

# =============================================================================
#  Spectrum
# =============================================================================

proc measure::window {count} {
    variable bh4
    lassign $bh4 a0 a1 a2 a3
    set pi [expr {acos(-1.0)}]
    set weights {}

    # Periodic form, so the main lobe is exactly 4 bins each side
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $n / $count}]
        lappend weights [expr {$a0 - $a1 * cos($phase) + $a2 * cos(2.0 * $phase)
                               - $a3 * cos(3.0 * $phase)}]
    }
    return $weights
}

# One-sided power for bins 0 to N/2. It is scaled so that a sine of amplitude
# A gives A^2/2 summed over its lobe, and white noise of variance s^2 gives s^2
# summed over all bins, with or without the window.
proc measure::spectrum {samples {shape none}} {
    set count [llength $samples]
    if {$count < 8 || $count % 2} {
        error "record of $count samples: need an even count of at least 8"
    }

    switch -- $shape {
        none      { set weights [lrepeat $count 1.0] }
        blackman  { set weights [window $count] }
        default   { error "unknown window \"$shape\"" }
    }

    set gain 0.0
    set shaped {}
    foreach x $samples w $weights {
        lappend shaped [expr {$x * $w}]
        set gain [expr {$gain + $w * $w}]
    }
    set norm [expr {$count * $gain}]

    set bins [math::fourier::dft $shaped]
    set half [expr {$count / 2}]
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        set p [expr {($re * $re + $im * $im) / $norm}]
        if {$k > 0 && $k < $half} {
            set p [expr {2.0 * $p}]
        }
        lappend power $p
    }
    return $power
}

# =============================================================================
#  SNDR and SFDR of a sine record
# =============================================================================

proc measure::fold {bin count} {
    set bin [expr {fmod($bin, $count)}]
    if {$bin > $count / 2.0} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc measure::db {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

# Mode "window" is for records that are not coherent, mode "coherent" for an
# integer number of cycles with no window.
proc measure::sine {samples count fs fin mode} {
    variable lobe
    variable orders

    # Record checks
    if {[llength $samples] != $count} {
        error "record holds [llength $samples] samples, expected $count"
    }
    foreach {name value} [list fs $fs fin $fin] {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "$name must be a positive number, got \"$value\""
        }
    }
    if {$fin >= $fs / 2.0} {
        error "tone at $fin Hz is outside the first Nyquist zone of $fs Hz"
    }
    set half [expr {$count / 2}]
    set cycles [expr {$fin * $count / $fs}]
    set center [expr {int(round($cycles))}]

    # Remove the mean so DC leakage stays out of the noise
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach x $samples {
        lappend centred [expr {$x - $mean}]
    }

    switch -- $mode {
        window {
            if {$center - $lobe <= $lobe || $center + $lobe > $half} {
                error "tone at bin $center is too close to DC or Nyquist for\
                       the window's lobes of $lobe bins"
            }
            set power [spectrum $centred blackman]
            set width $lobe
        }
        coherent {
            if {abs($cycles - $center) > 1e-6} {
                error "record is not coherent: $cycles cycles"
            }
            if {$center < 1 || $center >= $half} {
                error "tone at bin $center is outside the record"
            }
            set power [spectrum $centred none]
            set width 0
        }
        default {
            error "unknown mode \"$mode\": use window or coherent"
        }
    }

    # Excluded bins
    set excluded [lrepeat [expr {$half + 1}] 0]
    for {set k 0} {$k <= $width} {incr k} {
        lset excluded $k 1
    }
    set signal 0.0
    for {set k [expr {$center - $width}]} {$k <= $center + $width} {incr k} {
        lset excluded $k 1
        set signal [expr {$signal + [lindex $power $k]}]
    }
    if {!($signal > 0.0)} {
        error "no tone at bin $center"
    }

    # Tone must be the largest component
    set peak 1
    for {set k 1} {$k <= $half} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }
    if {abs($peak - $center) > $width} {
        error "largest component is at bin $peak, not at the tone's bin $center"
    }

    # Noise and distortion outside the excluded lobes. The windowed sum is
    # scaled by (N/2) / (bins counted), with the Nyquist bin counted as half,
    # on the assumption that the excluded bins hold the average density.
    set noise 0.0
    set counted 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {[lindex $excluded $k]} {
            continue
        }
        set noise [expr {$noise + [lindex $power $k]}]
        set counted [expr {$counted + ($k == $half ? 0.5 : 1.0)}]
    }
    if {$width > 0} {
        set noise [expr {$noise * $half / $counted}]
    }
    if {!($noise > 0.0)} {
        error "record has no noise or distortion to measure"
    }

    # Folded harmonic bins
    set harmonics {}
    for {set order 2} {$order <= $orders} {incr order} {
        lappend harmonics $order [expr {int(round([fold [expr {$order * $cycles}] $count]))}]
    }

    # Largest other component, summed over its lobe
    set candidates {}
    foreach {order bin} $harmonics {
        lappend candidates $bin
    }
    for {set k 1} {$k <= $half} {incr k} {
        if {[lindex $excluded $k]} {
            continue
        }
        set here [lindex $power $k]
        if {($k == 1 || $here >= [lindex $power [expr {$k - 1}]])
                && ($k == $half || $here >= [lindex $power [expr {$k + 1}]])} {
            lappend candidates $k
        }
    }
    set spur 0.0
    set spur_bin -1
    foreach bin $candidates {
        set sum 0.0
        set low [expr {max(1, $bin - $width)}]
        set high [expr {min($half, $bin + $width)}]
        for {set k $low} {$k <= $high} {incr k} {
            if {![lindex $excluded $k]} {
                set sum [expr {$sum + [lindex $power $k]}]
            }
        }
        if {$sum > $spur} {
            set spur $sum
            set spur_bin $bin
        }
    }
    if {!($spur > 0.0)} {
        error "record has no spur to measure"
    }
    set spur_order 0
    set distance [expr {$width > 0 ? 1 : 0}]
    foreach {order bin} $harmonics {
        if {abs($bin - $spur_bin) <= $distance} {
            set spur_order $order
            set distance [expr {abs($bin - $spur_bin) - 1}]
        }
    }

    return [dict create \
        sndr_db    [db [expr {$signal / $noise}]] \
        sfdr_db    [db [expr {$signal / $spur}]] \
        signal     $signal \
        noise      $noise \
        tone_bin   $center \
        spur_bin   $spur_bin \
        spur_order $spur_order]
}

# =============================================================================
#  Best-fit line error
# =============================================================================

# Codes are in LSB, so the deviation from the line is in LSB as well
proc measure::linefit {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "line fit needs at least 3 points, got $count"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2
                || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "line fit point is not \"level code\": \"$pair\""
        }
    }

    # Least squares
    set level_sum 0.0
    set code_sum 0.0
    foreach pair $pairs {
        lassign $pair level code
        set level_sum [expr {$level_sum + $level}]
        set code_sum [expr {$code_sum + $code}]
    }
    set level_mean [expr {$level_sum / $count}]
    set code_mean [expr {$code_sum / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair level code
        set dx [expr {$level - $level_mean}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($code - $code_mean)}]
    }
    set levels [lmap pair $pairs {lindex $pair 0}]
    if {[tcl::mathfunc::max {*}$levels] == [tcl::mathfunc::min {*}$levels]} {
        error "line fit needs at least two different levels"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$code_mean - $slope * $level_mean}]

    # Largest deviation
    set worst 0.0
    set index -1
    set position 0
    foreach pair $pairs {
        lassign $pair level code
        set deviation [expr {$code - ($offset + $slope * $level)}]
        if {$index < 0 || abs($deviation) > abs($worst)} {
            set worst $deviation
            set index $position
        }
        incr position
    }

    return [dict create \
        error_lsb  [expr {abs($worst)}] \
        signed_lsb $worst \
        index      $index \
        offset     $offset \
        slope      $slope]
}

# =============================================================================
#  Command line
# =============================================================================

proc measure::usage {} {
    return "usage: tclsh measure.tcl sndr FILE -n N -fs HZ -fin HZ -mode window|coherent\n\
           \       tclsh measure.tcl linefit FILE ?-bits N?"
}

proc measure::main {arguments} {
    set command [lindex $arguments 0]
    set path [lindex $arguments 1]
    set options [lrange $arguments 2 end]
    if {$path eq ""} {
        error [usage]
    }

    switch -- $command {
        sndr {
            if {[llength $options] % 2} {
                error "option without a value\n[usage]"
            }
            set settings [dict create]
            foreach {name value} $options {
                if {$name ni {-n -fs -fin -mode}} {
                    error "unknown option \"$name\"\n[usage]"
                }
                dict set settings $name $value
            }
            foreach name {-n -fs -fin -mode} {
                if {![dict exists $settings $name]} {
                    error "missing option $name\n[usage]"
                }
            }
            set count [dict get $settings -n]
            if {![string is integer -strict $count] || $count < 8} {
                error "-n must be an integer of at least 8, got \"$count\""
            }
            set result [sine [read_samples $path] $count \
                            [dict get $settings -fs] [dict get $settings -fin] \
                            [dict get $settings -mode]]
            puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
            puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
        }
        linefit {
            set bits 10
            if {[llength $options] == 2 && [lindex $options 0] eq "-bits"} {
                set bits [lindex $options 1]
            } elseif {[llength $options]} {
                error "unknown linefit options \"$options\"\n[usage]"
            }
            if {$bits ni {10 12}} {
                error "-bits must be 10 or 12, got \"$bits\""
            }
            set result [linefit [read_pairs $path]]
            puts [format "fit_error_lsb = %.4f" [dict get $result error_lsb]]

            # end-to-end gain and offset, the ideal code being the level plus
            # half the codes less a half (511.5 for 10 bits)
            set middle [expr {2 ** ($bits - 1) - 0.5}]
            set slope [dict get $result slope]
            puts [format "fit_gain = %.5f" $slope]
            puts [format "fit_offset_lsb = %.3f" [expr {([dict get $result offset] - $middle) / $slope}]]
        }
        default {
            error "unknown command \"$command\"\n[usage]"
        }
    }
}

# Run the command line only when called as a script, not when sourced
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
