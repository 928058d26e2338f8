#!/bin/sh
# Run one block deck at one corner in its own folder: scripts/deck.sh BLOCK CORNER [VDD TEMP [RESCAP]]
# RESCAP (nom, high or low) puts the resistors and capacitors at another corner than the
# transistors. The run folder goes under runs/, or under $DECK_RUNS where that is set.
set -e
usage="usage: scripts/deck.sh BLOCK CORNER [VDD TEMP [RESCAP]]"
block=$1
corner=$2
[ -n "$block" ] && [ -n "$corner" ] || { echo "$usage" >&2; exit 2; }
[ $# -eq 2 ] || [ $# -eq 4 ] || [ $# -eq 5 ] || { echo "$usage" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/$block.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }

# RUN FOLDER AND HEADER
name=$block-$corner${3:+-$3v}${4:+-${4}c}${5:+-rescap-$5}
runs=${DECK_RUNS:-$root/runs}
mkdir -p "$runs/$name"
dir=$(cd "$runs/$name" && pwd)
python3 "$root/scripts/corner.py" "$corner" "$dir/corner.spice" $3 $4 $5

# The decks carry no models, as signoff supplies its own, so the corner's header goes in
# after the title line. Their includes name files from the project's root, as signoff
# reads them, and are made absolute so that a run folder can sit anywhere.
{
  head -n 1 "$deck"
  echo ".include corner.spice"
  tail -n +2 "$deck" | grep -v '^\.include corner\.spice' | sed -e "s#^\.include \.\./\.\./#.include $root/#" -e "s#^\.include \(circuits\|benches\)/#.include $root/\1/#"
} > "$dir/$block.sp"

# RUN
# The kit's models need the HSPICE mode that signoff's start-up file sets.
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/scripts/ngspice}
cd "$dir"
ngspice -b "$block.sp" > run.log 2>&1 || { tail -20 run.log >&2; echo "ngspice failed on $block at $name" >&2; exit 1; }

# CHECK AND PRINT
# A figure echoed empty or as nan voids the run as a failed measure does.
python3 - "$root/scripts" run.log "$name" <<'EOF'
import re
import sys

sys.path.insert(0, sys.argv[1])
from spice import fatal_lines

with open(sys.argv[2]) as log:
    output = log.read()
bad = fatal_lines(output)
figures = []
for line in output.splitlines():
    match = re.match(r"^([a-z_0-9]+) *= *(\S*)\s*$", line)
    if not match:
        continue
    try:
        value = float(match.group(2))
    except ValueError:
        value = float("nan")
    if value != value or value in (float("inf"), float("-inf")):
        bad.append(line)
    else:
        figures.append(line)
if bad:
    sys.stderr.write("\n".join(bad[:10]) + f"\na measure or a line failed in {sys.argv[3]}\n")
    sys.exit(1)
if not figures:
    sys.exit(f"no figure printed in {sys.argv[3]}")
print("\n".join(figures))
EOF
