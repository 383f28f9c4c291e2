# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the SAR control
# ----------------------------------------------------------------------------
current_design cassar_sar

# ============================================================================
# Clocks
# ============================================================================

# READY and CLK act on their falling edges. CLK is high for the 3 us track
# phase. READY is far faster than the comparator can clock it (its decision
# cycle is 87 ns at the fast corner), and its 25 ns high phase is the window
# within which every crossing between the two clocks is timed.
create_clock -name READY -period 50    -waveform {0 25}   [get_ports READY]
create_clock -name CLK   -period 10000 -waveform {0 3000} [get_ports CLK]

# The decision latches open and close through a decode of the sequence,
# which moves on READY's fall, so their enables take READY's waveform. The
# real closing edge comes about a nanosecond after READY falls, which only
# adds to DEC's setup, and DEC holds for 25 ns beyond it.
set latches [get_cells -filter "ref_name == sg13g2_dlhq_1" *]
create_clock -name STORE -period 50 -waveform {0 25} \
    [get_pins -of_objects $latches -filter "direction == input && name == GATE"]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# DEC is settled 2 ns before READY falls and holds until the next READY rise,
# at least 73 ns after the fall, so it is given as launched by the rise.
set_input_delay -clock READY -max 23 [get_ports DEC]
set_input_delay -clock READY -min 0  [get_ports DEC]

# RST_N is released in the track phase, shortly after CLK rises
set_input_delay -clock CLK 10 [get_ports RST_N]

# ============================================================================
# Outputs
# ============================================================================

# Every output drives one kit inverter or the host's input and its wire. It
# must settle within 15 ns of a READY fall, the logic's share of the decision
# cycle, so the output delay is READY's high phase less 15 ns.
set_load 0.010 [all_outputs]

set switch_gates [get_ports {UP[*] DN[*] UP_N[*] DN_N[*] MOVE[*]}]
set host_side    [get_ports {EN DONE DOUT[*]}]

set_output_delay -clock READY 10 $switch_gates
set_output_delay -clock CLK   10 $host_side
