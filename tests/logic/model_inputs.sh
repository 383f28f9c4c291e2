#!/bin/sh
# ----------------------------------------------------------------------------
# model_inputs.sh  known codes and rejected inputs of the model harness
# ----------------------------------------------------------------------------
vvp_file=build/model/cassar_model.vvp
cases=tests/cases/logic
folder=build/model-test
mkdir -p "$folder"
passed=0
failed=0

test -f "$vvp_file" || { echo "missing $vvp_file"; exit 1; }

# run NAME PARAMS INPUTS MESSAGE: the harness must stop with MESSAGE
run() {
    name=$1
    log="$folder/$name.log"
    rm -f "$folder/$name.codes"
    if vvp -n "$vvp_file" +params="$2" +inputs="$3" +codes="$folder/$name.codes" > "$log" 2>&1; then
        echo "FAIL $name: accepted"
        failed=$((failed + 1))
    elif ! grep -q "$4" "$log"; then
        echo "FAIL $name: stopped without '$4'"
        sed 's/^/  /' "$log"
        failed=$((failed + 1))
    else
        passed=$((passed + 1))
    fi
}

# known codes of the ideal transfer
if vvp -n "$vvp_file" +params=$cases/ideal.params +inputs=$cases/inputs.txt \
        +codes="$folder/ideal.codes" > "$folder/ideal.log" 2>&1 \
        && grep -q '^conversions = 6$' "$folder/ideal.log" \
        && cmp -s "$folder/ideal.codes" $cases/inputs.codes; then
    passed=$((passed + 1))
else
    echo "FAIL ideal: codes differ from $cases/inputs.codes"
    cat "$folder/ideal.log" "$folder/ideal.codes" 2>/dev/null | sed 's/^/  /'
    failed=$((failed + 1))
fi

# parameters
run missing  $cases/missing.params  $cases/inputs.txt "parameter vrb missing"
run unknown  $cases/unknown.params  $cases/inputs.txt "unknown parameter vref"
run unit     $cases/unit.params     $cases/inputs.txt "cannot read 'vcm"
run word     $cases/word.params     $cases/inputs.txt "cannot read 'vrt"
run trim     $cases/trim.params     $cases/inputs.txt "trim_code 31.5 is not"
run noparams $cases/absent.params    $cases/inputs.txt "cannot open $cases/absent.params"

# inputs
run input_unit $cases/ideal.params $cases/inputs_unit.txt "cannot read '0.1 V"
run input_word $cases/ideal.params $cases/inputs_word.txt "cannot read 'zero"
run no_inputs  $cases/ideal.params $cases/absent.txt       "cannot open $cases/absent.txt"

echo "$passed passed, $failed failed"
test "$failed" -eq 0
