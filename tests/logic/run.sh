#!/bin/sh
# Builds and runs the reset test, the directed sequence testbench and the checker's testbench in Icarus
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

run() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -Wall -o "$out/$name.vvp" -s "$name" rtl/duty_cycle_fsm.sv "$@" "tests/logic/$name.sv"
    vvp -n "$out/$name.vvp" > "$out/$name.log"
    cat "$out/$name.log"

    # A run that stops early prints no figure, so the bench must fail.
    if ! grep -q "^$figure = [0-9]" "$out/$name.log"; then
        echo "$name: no $figure printed" >&2
        exit 1
    fi
}

run tb_reset unknown_outputs
run tb_sequence directed_failures

# The checker's own figures carry a prefix here, because failures is the figure of the
# bench around the model.
run tb_checker checker_failures tests/logic/duty_cycle_checker.sv tests/logic/fsm_checked.sv
