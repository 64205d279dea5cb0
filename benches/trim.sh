#!/bin/bash
# Trim search on the cells under test
set -euo pipefail

deck="$SIGNOFF_DIR/trim.sp"
log="$SIGNOFF_DIR/trim.log"
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$PWD|" benches/trim.sp > "$deck"
ngspice -b "$deck" > "$log" 2>&1 || { tail -n 20 "$log"; echo "trim: ngspice failed" >&2; exit 1; }

# A failed measure or any ngspice error voids the search.
if grep -Eiq "^error|failed|out of range|singular|timestep too small" "$log"; then
  grep -Ei "^error|failed|out of range|singular|timestep too small" "$log" | head -n 5 >&2
  echo "trim: the search did not run cleanly" >&2
  exit 1
fi
grep -E "^code [0-7] reaches" "$log"
for name in overlap_pct span_high_pct span_low_pct trim_code trim_vfine_v bw_mhz; do
  grep -Eq "^$name = " "$log" || { echo "trim: $name missing from $log" >&2; exit 1; }
done
grep -E "^(overlap_pct|span_high_pct|span_low_pct|trim_code|trim_vfine_v|bw_mhz) = " "$log"
