#!/bin/sh
# sequencer driving the column model in Icarus: random operations with resets, the reset test,
# then the model alone under illegal controls and short timing
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -I model/typical -o "$out/logic_tb.vvp" tb/logic_tb.sv rtl/sequencer.sv model/column.sv
iverilog -g2012 -Wall -I model/typical -o "$out/reset_tb.vvp" tb/reset_tb.sv rtl/sequencer.sv model/column.sv
iverilog -g2012 -Wall -I model/typical -o "$out/model_x_tb.vvp" tb/model_x_tb.sv model/column.sv

# print the log of a failed run before giving up
for bench in logic_tb reset_tb model_x_tb; do
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        cat "$out/$bench.log"
        echo "$bench: simulation failed" >&2
        exit 1
    fi
    cat "$out/$bench.log"
done

grep -q '^failures = [0-9][0-9]*$' "$out/logic_tb.log" || { echo "logic_tb: no failures line" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset_tb.log" || { echo "reset_tb: no reset_unknowns line" >&2; exit 1; }
grep -q '^x_case_failures = [0-9][0-9]*$' "$out/model_x_tb.log" || { echo "model_x_tb: no x_case_failures line" >&2; exit 1; }
