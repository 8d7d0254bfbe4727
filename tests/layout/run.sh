#!/bin/sh
# Latch-up distances of amp_core's layout, part by part (tests/layout/latchup.py):
# the layout as built must pass, and a copy without the sink row's second tap,
# built from the planted test bug no_top_tap.patch, must fail.
set -eu

python=${PYTHON_EXE:-python3}
magic=${MAGIC:-magic}
magicrc=${MAGICRC:-$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}

echo "== amp_core as built"
"$python" tests/layout/latchup.py build/layout/amp_core.gds amp_core

echo "== planted test bug: sink row without its second tap"
copy=build/layout-check
rm -rf "$copy"
mkdir -p "$copy/layout" "$copy/build"
cp layout/amp_core.tcl "$copy/layout/"
(cd "$copy" && patch -s -p1 < ../../tests/layout/no_top_tap.patch)
(cd "$copy/build" && "$magic" -dnull -noconsole -rcfile "$magicrc" ../layout/amp_core.tcl < /dev/null > magic.log 2>&1)
test -s "$copy/build/amp_core.gds"
set +e
"$python" tests/layout/latchup.py "$copy/build/amp_core.gds" amp_core > "$copy/latchup.log" 2>&1
status=$?
set -e
cat "$copy/latchup.log"
# 1 with LU.b misses listed is a found miss; 0 would be a miss not found, 2 a check
# that could not run, and 1 without a listed miss a crash
if [ "$status" -ne 1 ] || ! grep -q '^LU\.b: .* beyond' "$copy/latchup.log"; then
    echo "latch-up check: the planted test bug was not caught (exit $status)" >&2
    exit 1
fi
echo "latch-up check: the planted test bug was caught"
