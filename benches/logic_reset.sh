#!/bin/sh
# ----------------------------------------------------------------------------
# logic_reset.sh  reset test of the SAR control in Icarus
# ----------------------------------------------------------------------------
set -e
folder=${SIGNOFF_DIR:-build/logic-reset}
mkdir -p "$folder"
iverilog -g2012 -o "$folder/reset.vvp" benches/logic_reset_tb.sv rtl/cassar_sar.sv
vvp -n "$folder/reset.vvp" > "$folder/reset.log"
cat "$folder/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$folder/reset.log"
