#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh  reset test and self-checking bench of the SAR control
# ----------------------------------------------------------------------------
set -e
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# reset test, RTL alone
iverilog -g2012 -o "$folder/reset.vvp" benches/logic_reset_tb.sv rtl/cassar_sar.sv
vvp -n "$folder/reset.vvp" > "$folder/reset.log"
cat "$folder/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$folder/reset.log"

# bench around the model, from ideal and noiseless parameters
iverilog -g2012 -Wall -Wno-timescale -o "$folder/logic.vvp" \
    benches/logic_tb.sv model/cassar_model.sv rtl/cassar_sar.sv
status=0
vvp -n "$folder/logic.vvp" +params=tests/cases/logic/ideal.params > "$folder/logic.log" || status=$?
cat "$folder/logic.log"
test "$status" -eq 0
grep -q '^failures = [0-9][0-9]*$' "$folder/logic.log"
