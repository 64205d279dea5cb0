#!/bin/bash
# Trim search on the cells under test
set -euo pipefail

deck="$SIGNOFF_DIR/trim.sp"
log="$SIGNOFF_DIR/trim.log"
# The macro's extraction brings its own hp_frontend, so the chain stays out
# and the servo is held through the macro's own forcing sources.
drop_chain=""
held=""
case "${1-}" in
  "") ;;
  macro)
    drop_chain="/benches\/chain\.spice/d"
    held="s|benches/servo_held\.spice|benches/macro/servo_held.spice|"
    ;;
  *) echo "trim: unknown argument $1" >&2; exit 1 ;;
esac
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$PWD|" \
  ${drop_chain:+-e "$drop_chain"} ${held:+-e "$held"} benches/trim.sp > "$deck"
ngspice -b "$deck" > "$log" 2>&1 || { tail -n 20 "$log"; echo "trim: ngspice failed" >&2; exit 1; }

# A failed measure or any ngspice error voids the search. ngspice's warning
# that one convergence aid gave way to the next is not an error: an
# operating point that none of them finds ends in an error line of its own
# ("Error: Transient op failed ..."). The log is filtered into a file, since
# grep -q on a pipe would end its writer early under pipefail.
checked="$SIGNOFF_DIR/trim.checked.log"
grep -Ev "^Warning: (Dynamic gmin|True gmin|spice3 gmin|source) stepping failed$" "$log" > "$checked" || true
if grep -Eiq "^error|failed|out of range|singular|timestep too small" "$checked"; then
  grep -Ei -m 5 "^error|failed|out of range|singular|timestep too small" "$checked" >&2
  echo "trim: the search did not run cleanly" >&2
  exit 1
fi
grep -E "^code [0-7] reaches" "$log"
for name in overlap_pct span_high_pct span_low_pct trim_code trim_vfine_v bw_mhz; do
  grep -Eq "^$name = " "$log" || { echo "trim: $name missing from $log" >&2; exit 1; }
done
grep -E "^(overlap_pct|span_high_pct|span_low_pct|trim_code|trim_vfine_v|bw_mhz) = " "$log"
