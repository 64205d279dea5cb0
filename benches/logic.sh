#!/bin/bash
# Icarus bench of hp_ctrl through the model's bank
set -euo pipefail

params=model/params/tt.txt

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
sim="$work/logic_tb.vvp"
log="$work/logic.log"

iverilog -g2012 -o "$sim" -s logic_tb benches/logic_tb.sv model/hp_frontend_model.sv rtl/hp_ctrl.sv ||
  { echo "logic: compile failed" >&2; exit 1; }

status=0
vvp -n "$sim" +hp_params="$params" > "$log" 2>&1 || status=$?
grep -E "^FAIL" "$log" || true
result=$(grep -E "^failures = [0-9]+$" "$log" || true)
if [ "$status" -ne 0 ] || [ -z "$result" ]; then
  tail -n 20 "$log" >&2
  echo "logic: simulation failed (vvp exit $status)" >&2
  exit 1
fi
echo "$result"
