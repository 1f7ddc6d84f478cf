#!/usr/bin/env bash
set -euo pipefail

die() { echo "netlist.sh: $*" >&2; exit 1; }

cell=${1:-}
[ -n "$cell" ] || die "usage: flow/xschem/netlist.sh CELL"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cd "$(dirname "$0")/../.."

schematic=cells/$cell/$cell.sch
[ -f "$schematic" ] || schematic=benches/$cell.sch
out_dir=build/xschem
netlist=$out_dir/$cell.spice
[ -f "$schematic" ] || die "$schematic not found"

# xschem home
if [ -z "${HOME:-}" ]; then
  temp_home=$(mktemp -d)
  trap 'rm -rf "$temp_home"' EXIT
  export HOME=$temp_home
fi
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# netlist
xschem -n -s -q -x --rcfile flow/xschem/xschemrc \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$out_dir" -N "$cell.spice" "$schematic" \
  || die "xschem failed on $schematic"

# check
[ -s "$netlist" ] || die "$netlist was not written"
grep -qi "^\.subckt $cell " "$netlist" || die "$netlist has no .subckt $cell line"
echo "$netlist"
