#!/bin/bash
set -euo pipefail

tb=$(dirname "$0")
out=${1:?usage: rtl/tb/run.sh OUTPUT_FOLDER}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" "$tb/../sequencer.sv" "$tb/detector_comparator.sv" "$tb/sequencer_tb.sv"
vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log"

# the summary alone: a missing line fails the run
grep -E '^(checks|reset_failures|sequence_failures) = [0-9]+$' "$out/sequencer_tb.log"
grep -E '^failures = [0-9]+$' "$out/sequencer_tb.log"
