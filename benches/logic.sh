#!/usr/bin/env bash
# Clock-ready logic bench
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic/sim}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done

# Figure from a log line "label: N"
read_count() {
  local value
  value=$(sed -n "s/^$2: \([0-9][0-9]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || { echo "logic: no '$2' in $1" >&2; exit 1; }
  echo "$value"
}

# Bench around the model
echo "logic: compiling the bench around the model"
iverilog -g2012 -o "$work/bench.vvp" model/vanxo_model.sv rtl/clkready.sv tests/logic/logic_bench.sv
echo "logic: running the bench (+params=tests/cases/logic_params.txt)"
vvp -n "$work/bench.vvp" +params=tests/cases/logic_params.txt > "$work/bench.log" 2>&1 \
  || { cat "$work/bench.log"; echo "logic: the bench failed to run" >&2; exit 1; }
cat "$work/bench.log"
bench_failures=$(read_count "$work/bench.log" "failed checks")

# Reset test
echo "logic: compiling the reset test"
iverilog -g2012 -o "$work/reset.vvp" rtl/clkready.sv tests/logic/logic_reset.sv
echo "logic: running the reset test"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 \
  || { cat "$work/reset.log"; echo "logic: the reset test failed to run" >&2; exit 1; }
cat "$work/reset.log"
reset_failures=$(read_count "$work/reset.log" "failed checks")
unknowns=$(read_count "$work/reset.log" "unknown samples")

echo "logic: failed checks $bench_failures in the bench, $reset_failures in the reset test"
echo "failures = $((bench_failures + reset_failures))"
echo "unknowns = $unknowns"
