#!/bin/bash
# hand run of a characterisation deck at tt: run.sh DECK
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1
out=$root/build/char/$(basename "$deck" .sp)
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
{
  head -1 "$deck"
  echo ".lib cornerMOSlv.lib mos_tt"
  echo ".lib cornerMOShv.lib mos_tt"
  echo ".lib cornerRES.lib res_typ"
  echo ".lib cornerCAP.lib cap_typ"
  echo ".param vdd=0.9 vddd=1.2"
  echo ".temp 27"
  cat "$root/models/tank_inductor.spice" "$root"/cells/*.spice
  tail -n +2 "$deck"
} > "$out/deck.sp"
cd "$out"
PDK=ihp-sg13g2 ngspice -b deck.sp > log.txt 2>&1 || { tail -20 log.txt; exit 1; }
grep -E ' = ' log.txt | grep -v '^[a-z_0-9]* *= .*at=\|from=' || true
