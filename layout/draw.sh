#!/bin/sh
set -e
out=build/layout
mkdir -p $out/fixed
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
  layout/core.tcl < /dev/null > $out/magic.log 2>&1 || { tail -20 $out/magic.log; exit 1; }

# EXTBLOCK AND NSD
for cell in csa_feedback csa_amp shaper_network shaper_amp; do
  test -f $out/$cell.gds || { echo "magic wrote no $cell.gds"; exit 1; }
  $PYTHON_EXE layout/fix_gds.py $out/$cell.gds $out/$cell.rhigh $out/fixed/$cell.gds
done
