# ----------------------------------------------------------------------------
# cts_off.tcl  clocks withheld from the clock tree step
# ----------------------------------------------------------------------------
# READY and CLK each reach five pins or fewer within a few tens of microns,
# and a tree of sg13g2_buf_1 toggling with READY cost more than the flops
# it fed. The step sees no clock, and cts_on.tcl gives the clocks back.
delete_clock [all_clocks]
