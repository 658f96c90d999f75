#!/bin/sh
# Runs benches/neo_core_tran.sp on the core's schematic and on its extracted layout at one
# corner, and prints the extracted psi as a percentage of the schematic's.
set -e

run() {
    {
        echo "* neo_core_tran on the $1"
        sed 1d "$SIGNOFF_HEADER"
        echo ".option method=gear"
        echo ".include $2"
        sed 1d benches/neo_core_tran.sp
    } > "$SIGNOFF_DIR/$1.sp"
    (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2>&1)
    sed -n 's/^psi_tap_na = //p' "$SIGNOFF_DIR/$1.log" | tail -1
}

schematic=$(run schematic "$PWD/build/netlist/neo_core.spice")
layout=$(run layout "$SIGNOFF_NETLIST")
if [ -z "$schematic" ] || [ -z "$layout" ]; then
    echo "a run gave no psi_tap_na"
    exit 1
fi
echo "psi_schematic_na = $schematic"
echo "psi_layout_na = $layout"
awk -v s="$schematic" -v l="$layout" 'BEGIN { printf "psi_layout_pct = %.2f\n", 100*l/s }'
