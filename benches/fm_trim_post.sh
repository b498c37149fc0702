#!/bin/sh
set -e
for code in 0 1 2 3; do
  python3 -m bazlc.sideband "$SIGNOFF_DIR/fm_t$code.raw" --tone 20e6 --settle 250e-9 \
    --plus 'v(xdut.tp)' --minus 'v(xdut.tn)' --name "t$code"
done
