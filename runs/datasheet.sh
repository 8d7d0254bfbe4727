#!/bin/sh
# The sweeps behind the datasheet's curves, then the CSV files in doc/data that doc/plots.py draws.
# Names (rneg_codes clock_duty startup duty_cycled trip) run only those sweeps, and "data" runs none.
set -u
out=build/signoff
corners=typical,slow_cold,fast_hot

# The commit, marked dirty when a tracked file outside doc/ differs from it
revision() {
    commit=$(git rev-parse --short HEAD)
    git diff --quiet HEAD -- . ':(exclude)doc' || commit="$commit-dirty"
    echo "$commit"
}

# signoff empties the folder when it starts, so the commit is written after the run.
sweep() {
    name=$1
    shift
    folder=$out/datasheet-$name
    commit=$(revision)
    echo "datasheet: $name at $commit: signoff sim $*"
    mkdir -p "$out"
    signoff sim "$@" --out "$folder" > "$folder.log" 2>&1
    echo "datasheet: $name: signoff exit status $?, log $folder.log"
    mkdir -p "$folder"
    echo "$commit" > "$folder/datasheet.commit"
}

run() {
    case $1 in
        rneg_codes)
            sweep rneg_codes runs/outside.toml rneg_codes --corner $corners -j 2 ;;
        clock_duty)
            sweep duty_amplitude runs/outside.toml duty_amplitude --corner $corners -j 2 ;;
        startup)
            sweep startup_envelope runs/outside.toml startup_envelope --corner $corners -j 2 ;;
        duty_cycled)
            sweep duty_cycled signoff/buntick.toml duty_cycled --corner typical ;;
        trip)
            sweep trip signoff/buntick.toml trip --corner $corners --samples 30 -j 2 ;;
        data) ;;
        *)
            echo "datasheet: unknown sweep $1" >&2
            exit 2 ;;
    esac
}

if [ $# -eq 0 ]; then
    set -- rneg_codes clock_duty startup duty_cycled trip
fi
for name in "$@"; do
    run "$name"
done

mkdir -p doc/data
tclsh runs/datasheet.tcl "$out" doc/data
