# ----------------------------------------------------------------------------
# cts_on.tcl  clocks restored after the clock tree step
# ----------------------------------------------------------------------------
# The step's own variables no longer hold the SDC file's name
read_sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
set_propagated_clock [all_clocks]
