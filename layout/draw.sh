#!/bin/sh
# Draws every leaf that the cell files of layout/draw.tcl list, then adds
# the layers that Magic leaves out. Each cell that Magic draws writes its GDS
# and the boxes of its rhigh resistors.
set -e
out=build/layout
mkdir -p $out/fixed
rm -f $out/*.gds $out/*.rhigh $out/fixed/channel.*
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
  layout/draw.tcl < /dev/null > $out/magic.log 2>&1 || { tail -20 $out/magic.log; exit 1; }

# EXTBLOCK AND NSD
drawn=0
for boxes in $out/*.rhigh; do
  test -f "$boxes" || break
  cell=$(basename $boxes .rhigh)
  test -f $out/$cell.gds || { echo "magic wrote no $cell.gds"; exit 1; }
  $PYTHON_EXE layout/fix_gds.py $out/$cell.gds $boxes $out/fixed/$cell.gds
  drawn=$((drawn + 1))
done
test $drawn -gt 0 || { echo "magic drew no cell"; exit 1; }

# CHANNEL
# Placed from the fixed leaves in a session of its own, when every leaf that
# it uses was drawn.
if [ -z "$CELLS" ]; then
  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    layout/channel.tcl < /dev/null > $out/channel.log 2>&1 || { tail -20 $out/channel.log; exit 1; }
  test -f $out/fixed/channel.gds || { tail -20 $out/channel.log; echo "magic wrote no channel.gds"; exit 1; }
fi
