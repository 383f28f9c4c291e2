# =============================================================================
#  sampler12_thd.tcl   harmonic distortion of the sampler12 record
# =============================================================================
# usage: tclsh benches/sampler12_thd.tcl SAMPLES COUNT FS FIN

source [file join [file dirname [info script]] .. scripts measure.tcl]

lassign $argv path count fs fin
set samples [measure::read_samples $path]
set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
set centred {}
foreach x $samples {
    lappend centred [expr {$x - $mean}]
}
set power [measure::spectrum $centred blackman]
set half [expr {$count / 2}]
set lobe $measure::lobe

# DC and the tone's lobe
set cycles [expr {$fin * $count / $fs}]
set center [expr {int(round($cycles))}]
set used [lrepeat [expr {$half + 1}] 0]
for {set k 0} {$k <= $lobe} {incr k} {
    lset used $k 1
}
set signal 0.0
for {set k [expr {$center - $lobe}]} {$k <= $center + $lobe} {incr k} {
    set signal [expr {$signal + [lindex $power $k]}]
    lset used $k 1
}

# Harmonics 2 to 10, each bin counted once where folded lobes overlap
set harmonics 0.0
for {set order 2} {$order <= 10} {incr order} {
    set bin [expr {int(round([measure::fold [expr {$order * $cycles}] $count]))}]
    set low [expr {max(1, $bin - $lobe)}]
    set high [expr {min($half, $bin + $lobe)}]
    for {set k $low} {$k <= $high} {incr k} {
        if {![lindex $used $k]} {
            set harmonics [expr {$harmonics + [lindex $power $k]}]
            lset used $k 1
        }
    }
}
puts [format "thd_db = %.3f" [expr {10.0 * log10($harmonics / $signal)}]]
