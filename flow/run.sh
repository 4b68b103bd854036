#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
case $work/ in
  "$flow"/*) echo "flow/run.sh: run the flow in a build folder" >&2; exit 1 ;;
esac
mkdir -p "$work"
cd "$work"
rm -f slow.txt fast.txt

# two cores at most, beside the simulations
cores=$(( $(nproc) < 2 ? $(nproc) : 2 ))
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" NUM_CORES=$cores > flow.log 2>&1

# one liberty a session: with both corners loaded, a path can mix them
results=results/ihp-sg13g2/sequencer/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
RESULTS=$results LIBERTY=$lib/sg13g2_stdcell_slow_1p08V_125C.lib CHECK=max FIGURE=setup_slack_ns FIGURES=slow.txt \
  openroad -exit -no_init -threads 1 "$flow/slack.tcl" > slow.log 2>&1
RESULTS=$results LIBERTY=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib CHECK=min FIGURE=hold_slack_ns FIGURES=fast.txt \
  openroad -exit -no_init -threads 1 "$flow/slack.tcl" > fast.log 2>&1

cat slow.txt fast.txt
python3 "$flow/violations.py" logs/ihp-sg13g2/sequencer/base/5_2_route.log
