#!/bin/sh
set -e
exec python3 -m bazlc.sideband "$SIGNOFF_DIR/fm.raw" --tone 20e6 --settle 110e-9 \
  --plus 'v(xdut.tp)' --minus 'v(xdut.tn)' --name core \
  --plus 'v(rp)' --minus 'v(rn)' --name ref \
  --tone-of 'v(xdut.ct)' --name ct \
  --tone-of 'v(xdut.ct)' --minus 'v(xdut.xvar.w)' --name gate_well \
  --reject ref core
