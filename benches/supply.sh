#!/bin/bash
# supply bench: vdda from the core with the logic as RTL, then vccd from the logic on kit cells
# on the core's settled clock. Each deck gets the corner's header and the leaf cells' netlist.
set -e -o pipefail
root=$PWD
cd "$SIGNOFF_DIR"
rm -f supply_clock.inc
for part in supply_core supply_logic; do
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|g" -e "s|@PDK_ROOT@|$PDK_ROOT|g" \
    "$root/benches/$part.sp" > "$part.sp"
  ngspice -b "$part.sp" 2>&1 | tee "$part.log"
  test -s supply_clock.inc
done
