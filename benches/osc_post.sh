#!/bin/sh
set -e
run="$SIGNOFF_DIR"
python3 -m bazlc.terminals "$run/run.sp" "$run/osc_c0.raw" "$run/osc_c4.raw" "$run/osc_c7.raw" \
  --start 20e-9 --stop 35e-9 --list-above 1.32
