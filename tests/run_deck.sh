#!/bin/sh
set -eu

if [ $# -ne 4 ] && [ $# -ne 5 ]; then
    echo "usage: $0 CORNER TEMP VDD DECK [POST]" >&2
    exit 2
fi
corner=$1
temp=$2
vdd=$3
deck=$4
post=${5:-}
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:?PDK_ROOT is not set}/sky130A
stdcells=$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

if [ ! -s "$deck" ]; then
    echo "FAIL: no deck $deck" >&2
    exit 1
fi

name=$(basename "$deck" .sp)
run=$root/build/tests/${name}_${corner}_${temp}_${vdd}
rm -rf "$run"
mkdir -p "$run"

# The d_cosim model is named relative to the project, as build/sg_cal.vvp.
ln -s "$root/build" "$run/build"
ln -s "$root/benches/fixture.sp" "$run/fixture.sp"

# PROJECT CELLS
# A cell is included when the deck names it, and its netlist must then exist.
: > "$run/cells.spice"
sources=$deck
if grep -q 'fixture\.sp' "$deck"; then
    sources="$deck $root/benches/fixture.sp"
fi
for schematic in "$root"/xschem/*.sch; do
    cell=$(basename "$schematic" .sch)
    cat $sources | grep -qw "$cell" || continue
    netlist=$root/build/xschem/$cell.spice
    if [ ! -s "$netlist" ]; then
        echo "FAIL: netlist $netlist is missing (make build/xschem/$cell.spice)" >&2
        exit 1
    fi
    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
        "$netlist" >> "$run/cells.spice"
done

# DECK
{
    head -n 1 "$deck"
    echo ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    if cat $sources "$run/cells.spice" | grep -q 'sky130_fd_sc_hd__'; then
        echo ".include $stdcells"
    fi
    echo ".include $run/cells.spice"
    tail -n +2 "$deck"
} > "$run/deck.sp"

# SIMULATOR SETTINGS
# The same as signoff's start-up file, since ngbehavior=hsa changes the kit's model binning.
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$run/.spiceinit"

# RUN
status=0
(cd "$run" && SPICE_USERINIT_DIR="$run" ngspice -b deck.sp) > "$run/log" 2>&1 || status=$?
grep -E '^ *[A-Za-z_0-9]+ *= |PASS|FAIL' "$run/log" | grep -v '^ *vdd *=' || true

if [ "$status" -ne 0 ]; then
    echo "FAIL: ngspice exited with $status, see $run/log" >&2
    exit 1
fi
if ! grep -q 'Compatibility modes selected: hs a' "$run/log"; then
    echo "FAIL: ngspice did not take ngbehavior=hsa from $run/.spiceinit" >&2
    exit 1
fi
if grep -qiE '^ *error|fatal|could not find|no such vector|failed!|aborted' "$run/log"; then
    grep -iE '^ *error|fatal|could not find|no such vector|failed!|aborted' "$run/log" | head -n 5 >&2
    echo "FAIL: ngspice reported an error, see $run/log" >&2
    exit 1
fi
# POST SCRIPT
# It reads what the deck wrote in the run folder and gives the verdict.
if [ -n "$post" ]; then
    (cd "$root" && SIGNOFF_DIR="$run" SIGNOFF_TEMP="$temp" sh -c "$post") >> "$run/log" 2>&1 || {
        tail -n 5 "$run/log" >&2
        echo "FAIL: $post failed, see $run/log" >&2
        exit 1
    }
    grep -E '^(headroom|PASS|FAIL)' "$run/log" | tail -n 6 || true
fi
if grep -q 'FAIL' "$run/log"; then
    exit 1
fi
if ! grep -q 'PASS' "$run/log"; then
    echo "FAIL: no PASS line in $run/log" >&2
    exit 1
fi
