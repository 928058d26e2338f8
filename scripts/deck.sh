#!/bin/sh
# Run one block deck at one corner in its own folder: scripts/deck.sh BLOCK CORNER [VDD TEMP]
set -e
block=$1
corner=$2
[ -n "$block" ] && [ -n "$corner" ] || { echo "usage: scripts/deck.sh BLOCK CORNER [VDD TEMP]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/$block.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
name=$block-$corner${3:+-$3v}${4:+-${4}c}
dir=$root/runs/$name
mkdir -p "$dir"
python3 "$root/scripts/corner.py" "$corner" "$dir/corner.spice" $3 $4

# The decks carry no models, as signoff supplies its own, so the corner's header goes in
# after the title line.
{ head -n 1 "$deck"; echo ".include corner.spice"; tail -n +2 "$deck" | grep -v '^\.include corner\.spice'; } > "$dir/$block.sp"
# The kit's models need the HSPICE mode that signoff's start-up file sets.
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/scripts/ngspice}
cd "$dir"
ngspice -b "$block.sp" > run.log 2>&1 || { tail -20 run.log >&2; echo "ngspice failed on $block at $corner" >&2; exit 1; }
if grep -q -i "^error\|failed!\|out of interval" run.log; then
  grep -i "^error\|failed!\|out of interval" run.log >&2
  echo "a measure or a line of $block failed at $corner" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log
