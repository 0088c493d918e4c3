#!/usr/bin/env bash
# LAKRO search logic bench
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
run="$root/build/logic"
rtl="$root/rtl"
mkdir -p "$run/icarus" "$run/verilator"

fail() {
    echo "ERROR: $1" >&2
    exit 2
}

# Reset test in Icarus
echo "building the reset test with Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$run/icarus/reset.vvp" \
    "$rtl/tb/tb_lakro_cal_reset.sv" "$rtl/lakro_cal.sv" > "$run/icarus/build.log" 2>&1 \
    || { cat "$run/icarus/build.log"; fail "Icarus could not build the reset test"; }
echo "running the reset test"
vvp -n "$run/icarus/reset.vvp" > "$run/icarus/run.log" 2>&1 || { cat "$run/icarus/run.log"; fail "the reset test did not run"; }
grep -v '^\$finish\|finish called' "$run/icarus/run.log"
grep -q '^unknown_outputs = [0-9]' "$run/icarus/run.log" || fail "the reset test printed no unknown_outputs"

# Self-checking bench in Verilator
echo "building the logic bench with Verilator"
rm -rf "$run/verilator/obj"
verilator --binary --timing --top-module tb_lakro_cal -Mdir "$run/verilator/obj" -o tb \
    "$rtl/tb/tb_lakro_cal.sv" "$rtl/lakro_cal.sv" > "$run/verilator/build.log" 2>&1 \
    || { tail -30 "$run/verilator/build.log"; fail "Verilator could not build the logic bench"; }
echo "running the logic bench"
"$run/verilator/obj/tb" > "$run/verilator/run.log" 2>&1 || { tail -30 "$run/verilator/run.log"; fail "the logic bench did not run"; }
grep -v '^- ' "$run/verilator/run.log"
grep -q '^cases = [0-9]' "$run/verilator/run.log" || fail "the logic bench printed no cases"
grep -q '^worst_step = [0-9]' "$run/verilator/run.log" || fail "the logic bench printed no worst_step"
tail -n 20 "$run/verilator/run.log" | grep -q '^failures = [0-9]' || fail "the logic bench printed no failures"
exit 0
