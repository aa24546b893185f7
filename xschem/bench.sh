#!/usr/bin/env bash
# ngspice deck of one xschem testbench
set -euo pipefail

if [ $# -ne 3 ]; then
  echo "usage: xschem/bench.sh TESTBENCH OUTFILE TITLE" >&2
  exit 2
fi
bench=$1
outfile=$2
title=$3
xschem_dir=$(cd "$(dirname "$0")" && pwd)
schematic=$xschem_dir/$bench.sch

if [ ! -f "$schematic" ]; then
  echo "bench.sh: no testbench $schematic" >&2
  exit 1
fi
: "${PDK_ROOT:?bench.sh: PDK_ROOT is not set}"

# Create the settings folder
mkdir -p "${HOME:?bench.sh: HOME is not set}/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "bench.sh: netlisting $bench into $outfile"

# Run xschem in batch, with the undo store in memory as in netlist.sh
status=0
xschem -n -s -q -x -r \
  --rcfile "$xschem_dir/xschemrc" \
  --tcl 'set undo_type memory' \
  -o "$work" -N "$bench.sp" \
  "$schematic" >"$work/xschem.log" 2>&1 || status=$?

raw=$work/$bench.sp
fail() {
  echo "bench.sh: $bench: $1" >&2
  grep -v -e '^Sourcing' -e '^Using run time' "$work/xschem.log" | head -n 20 >&2
  exit 1
}
if [ "$status" -ne 0 ]; then
  fail "xschem exited with status $status"
fi
if [ ! -s "$raw" ] || ! grep -q '^\.end' "$raw"; then
  fail "xschem wrote no netlist"
fi
if grep -q 'IS MISSING' "$raw"; then
  fail "symbols were not found"
fi

# Put the title line first and drop the absolute paths
# The deck is committed, so it must not depend on where the checkout lies.
{
  echo "* $title"
  echo "* Generated from xschem/$bench.sch by make benches. Edit the testbench, not this file."
  grep -v -e '^\*\* sch_path:' -e '^\*\* sym_path:' "$raw"
} >"$work/$bench.deck"

mkdir -p "$(dirname "$outfile")"
mv "$work/$bench.deck" "$outfile"
