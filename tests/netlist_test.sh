#!/usr/bin/env bash
# The flow's netlist in SPICE, on small netlists of known cells and nets
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
out=build/runs/tests/netlist
failed=0
rm -rf "$out"
mkdir -p "$out"

# one netlist against the known ports; arguments such as cells=FILE replace an input
convert() {
    local netlist=$1 rtl=$cases/netlist_known_ports.sv cells=$stdcell/spice/sg13g2_stdcell.spice
    local models=$stdcell/verilog/sg13g2_stdcell.v output=$out/$(basename "$1" .v).spice
    shift
    [ $# -eq 0 ] || local "$@"
    python3 flow/netlist_spice.py "$netlist" --rtl "$rtl" --cells "$cells" --models "$models" -o "$output"
}

fail() {
    failed=$((failed + 1))
    echo "FAIL $1: $2"
}

# must exit with an error naming the words, and write no file
refused() {
    local name=$1 words=$2 message
    shift 2
    if message=$(convert "$@" output="$out/$name.spice" 2>&1); then
        fail "$name" "exited 0"
    elif ! grep -q "^error: .*$words" <<< "$message"; then
        fail "$name" "no error naming '$words' in: $message"
    elif [ -e "$out/$name.spice" ]; then
        fail "$name" "wrote a netlist"
    else
        echo "ok   $name ($message)"
    fi
}

# the known netlist, exactly: RTL port order, bus bits, each cell's own pin order, power on vddd and vss
if ! convert $cases/netlist_known.v; then
    fail known "exited with an error"
elif ! diff $cases/netlist_known.spice "$out/netlist_known.spice"; then
    fail known "differs from $cases/netlist_known.spice"
else
    echo "ok   known"
fi

# cells, files and nets that must stop the conversion
refused unknown_cell "sg13g2_inv_7, which is no cell of the kit" $cases/netlist_unknown_cell.v
refused other_kit_cell "nokit_inv_1, which is no cell of the kit" $cases/netlist_other_kit_cell.v
refused missing_netlist "can't read" $cases/no_such_netlist.v
refused missing_cells "can't read" $cases/netlist_known.v cells=$cases/no_such_cells.spice
refused missing_rtl "can't read" $cases/netlist_known.v rtl=$cases/no_such_ports.sv
refused cells_not_spice "holds no subcircuit" $cases/netlist_known.v cells=$cases/netlist_known.v
refused truncated "found 'the end'" $cases/netlist_truncated.v
refused garbled "';' expected" $cases/netlist_garbled.v
refused assign "'assign' has no place" $cases/netlist_assign.v
refused undriven "net net1 is read by _1_/B but driven by nothing" $cases/netlist_undriven.v
refused doubly_driven "net done is driven by output3/Y and _3_/X" $cases/netlist_doubly_driven.v
refused unread "net spare is driven by _4_/Y but read by nothing" $cases/netlist_unread.v
refused unconnected "net spare is unconnected" $cases/netlist_unconnected.v
refused open_input "input A_N of _1_ is unconnected" $cases/netlist_open_input.v
refused bit_out_of_range "count\[3\] is no single bit" $cases/netlist_bit_out_of_range.v
refused case_clash "net1 and NET1 would both be net1" $cases/netlist_case_clash.v
refused other_ports "not those of" $cases/netlist_other_ports.v
refused ports_not_rtl "has no module header" $cases/netlist_known.v rtl=$cases/netlist_known.spice

[ "$failed" -eq 0 ]
