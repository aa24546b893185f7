#!/usr/bin/env bash
# Netlist of one xschem cell or testbench
# With a TITLE the schematic is a testbench, and the whole deck is kept
# under that title line; without one, only the cell's .subckt is kept.
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
  echo "usage: xschem/netlist.sh CELL OUTFILE [TITLE]" >&2
  exit 2
fi
cell=$1
outfile=$2
title=${3:-}
xschem_dir=$(cd "$(dirname "$0")" && pwd)
schematic=$xschem_dir/$cell.sch

if [ ! -f "$schematic" ]; then
  echo "netlist.sh: no schematic $schematic" >&2
  exit 1
fi
: "${PDK_ROOT:?netlist.sh: PDK_ROOT is not set}"

# Create the settings folder
# xschem exits without writing a netlist when HOME has no .xschem folder.
mkdir -p "${HOME:?netlist.sh: HOME is not set}/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "netlist.sh: netlisting $cell into $outfile"

# Run xschem in batch
# The undo store is kept in memory because xschem fails when ten or more
# processes start within one second.
settings='set undo_type memory'
[ -n "$title" ] || settings="$settings; set top_is_subckt 1"
status=0
xschem -n -s -q -x -r \
  --rcfile "$xschem_dir/xschemrc" \
  --tcl "$settings" \
  -o "$work" -N "$cell.spice" \
  "$schematic" >"$work/xschem.log" 2>&1 || status=$?

raw=$work/$cell.spice
fail() {
  echo "netlist.sh: $cell: $1" >&2
  grep -v -e '^Sourcing' -e '^Using run time' "$work/xschem.log" | head -n 20 >&2
  exit 1
}
if [ "$status" -ne 0 ]; then
  fail "xschem exited with status $status"
fi
if [ ! -s "$raw" ]; then
  fail "xschem wrote no netlist"
fi
if grep -q 'IS MISSING' "$raw"; then
  fail "symbols were not found"
fi

# Keep a testbench whole, under its title and without absolute paths
# The deck is committed, so it must not depend on where the checkout lies.
if [ -n "$title" ]; then
  grep -q '^\.end' "$raw" || fail "the deck has no .end"
  {
    echo "* $title"
    echo "* Generated from xschem/$cell.sch by make benches. Edit the testbench, not this file."
    grep -v -e '^\*\* sch_path:' -e '^\*\* sym_path:' "$raw"
  } >"$work/$cell.deck"
  mkdir -p "$(dirname "$outfile")"
  mv "$work/$cell.deck" "$outfile"
  exit 0
fi

# Keep the subcircuits only: the cell's and those of its own sub-schematics
# Anything else that is not a comment (a top-level element, a model include)
# is refused rather than dropped.
awk -v cell="$cell" '
  BEGIN { inside = 0; found = 0; bad = 0 }
  tolower($1) == ".subckt" {
    if (inside || ($2 in seen)) { bad = 1 }
    seen[$2] = 1
    if ($2 == cell) { found = 1 }
    inside = 1; print; next
  }
  tolower($1) == ".ends" { if (inside) { print } else { bad = 1 }; inside = 0; next }
  inside {
    if (tolower($1) ~ /^\.(include|lib)$/) { bad = 1 }
    print; next
  }
  /^[[:space:]]*$/ || /^\*/ || tolower($1) == ".end" { next }
  { bad = 1 }
  END { exit (found && !inside && !bad) ? 0 : 1 }
' "$raw" >"$work/$cell.sub" || fail "netlist is not one .subckt $cell, with those of its sub-schematics, each with its .ends"

mkdir -p "$(dirname "$outfile")"
mv "$work/$cell.sub" "$outfile"
