#!/bin/bash
# hand run of a characterisation deck: run.sh DECK [PROCESS PASSIVES TEMP VDD VDDD], tt typ 27 0.9 1.2 unless given;
# EXTRACTED=1 takes the core from build/extracted/core.spice
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1
process=${2:-tt} passives=${3:-typ} temp=${4:-27} vdd=${5:-0.9} vddd=${6:-1.2}
out=$root/build/char/$(basename "$deck" .sp)
[ $# -gt 1 ] && out=${out}_${process}_${passives}_${temp}_${vdd}_${vddd}
cells=("$root"/cells/*.spice)
if [ "${EXTRACTED:-0}" = 1 ]; then
  cells=("${cells[@]/$root\/cells\/core.spice/$root/build/extracted/core.spice}")
fi
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
{
  head -1 "$deck"
  echo ".lib cornerMOSlv.lib mos_$process"
  echo ".lib cornerMOShv.lib mos_$process"
  echo ".lib cornerRES.lib res_$passives"
  echo ".lib cornerCAP.lib cap_$passives"
  echo ".param vdd=$vdd vddd=$vddd"
  echo ".temp $temp"
  cat "$root/models/tank_inductor.spice" "${cells[@]}"
  tail -n +2 "$deck"
} > "$out/deck.sp"
cd "$out"
PDK=ihp-sg13g2 ngspice -b deck.sp > log.txt 2>&1 || { tail -20 log.txt; exit 1; }
grep -E ' = ' log.txt | grep -v '^[a-z_0-9]* *= .*at=\|from=' || true
