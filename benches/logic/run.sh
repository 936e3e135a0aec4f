#!/bin/bash
# ---------------------------------------------------------------------------------------------------------------
# run.sh: chop_clock's Verilator bench and Icarus reset test, with figures
# ---------------------------------------------------------------------------------------------------------------
# signoff's command bench "logic" (signoff/inc/logic.toml). Builds in $SIGNOFF_DIR, else build/logic; prints
# failures, checks (tb_logic.sv) and unknown_outputs (tb_reset.sv). A missing tool, a failed build or run, or a
# missing figure exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"
cd "$dir"
for t in verilator iverilog vvp; do
  command -v "$t" > /dev/null || { echo "run.sh: $t not found" >&2; exit 1; }
done

# the bench around the model
rm -rf obj_logic
verilator --binary -j 2 --timescale 1ns/1ps -Mdir obj_logic --top-module tb_logic \
  "$root/rtl/chop_clock.sv" "$root/model/carrier.sv" "$root/benches/logic/tb_logic.sv" > verilator.log 2>&1 \
  || { tail -30 verilator.log >&2; echo "run.sh: the Verilator build failed" >&2; exit 1; }
./obj_logic/Vtb_logic > tb_logic.log 2>&1 \
  || { tail -30 tb_logic.log >&2; echo "run.sh: tb_logic failed" >&2; exit 1; }
grep -v '^- ' tb_logic.log

# the reset test
iverilog -g2012 -o tb_reset.vvp "$root/rtl/chop_clock.sv" "$root/benches/logic/tb_reset.sv" > iverilog.log 2>&1 \
  || { cat iverilog.log >&2; echo "run.sh: the Icarus build failed" >&2; exit 1; }
vvp -n tb_reset.vvp > tb_reset.log 2>&1 \
  || { tail -30 tb_reset.log >&2; echo "run.sh: tb_reset failed" >&2; exit 1; }
grep -v 'finish called' tb_reset.log

for f in failures checks; do
  grep -qE "^$f = [0-9]+$" tb_logic.log || { echo "run.sh: tb_logic printed no $f" >&2; exit 1; }
done
grep -qE '^unknown_outputs = [0-9]+$' tb_reset.log \
  || { echo "run.sh: tb_reset printed no unknown_outputs" >&2; exit 1; }
