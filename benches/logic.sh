#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/trim_logic}
mkdir -p "$out"
rm -f "$out/logic_tb.vvp" "$out/logic.log"

iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
  benches/logic_tb.sv model/stage_model.sv rtl/trim_sar.sv || { echo "error: the logic bench does not compile" >&2; exit 1; }

status=0
vvp -n "$out/logic_tb.vvp" > "$out/logic.log" 2>&1 || status=$?
cat "$out/logic.log"
if [ "$status" -ne 0 ]; then
  echo "error: vvp stopped with status $status" >&2
  exit 1
fi

# a run that ends before its summary has judged nothing
grep -q '^failures = [0-9][0-9]*$' "$out/logic.log" || { echo "error: the logic bench printed no failure count" >&2; exit 1; }
