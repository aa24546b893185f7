#!/usr/bin/env bash
# Subcircuit netlist of one xschem cell
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: xschem/netlist.sh CELL OUTFILE" >&2
  exit 2
fi
cell=$1
outfile=$2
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
status=0
xschem -n -s -q -x -r \
  --rcfile "$xschem_dir/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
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

# Keep the subcircuit only
# Anything else that is not a comment (a top-level element, a model include)
# is refused rather than dropped.
awk -v cell="$cell" '
  BEGIN { inside = 0; found = 0; bad = 0 }
  tolower($1) == ".subckt" {
    if (found || $2 != cell) { bad = 1 }
    inside = 1; found = 1; print; next
  }
  tolower($1) == ".ends" { if (inside) { print } else { bad = 1 }; inside = 0; next }
  inside {
    if (tolower($1) ~ /^\.(include|lib)$/) { bad = 1 }
    print; next
  }
  /^[[:space:]]*$/ || /^\*/ || tolower($1) == ".end" { next }
  { bad = 1 }
  END { exit (found && !inside && !bad) ? 0 : 1 }
' "$raw" >"$work/$cell.sub" || fail "netlist is not exactly one .subckt $cell with its .ends"

mkdir -p "$(dirname "$outfile")"
mv "$work/$cell.sub" "$outfile"
