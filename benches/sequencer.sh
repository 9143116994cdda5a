#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=build/sequencer_bench
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd

fail() {
    echo "sequencer: $*" >&2
    exit 1
}

# TOOLS AND SOURCES
for tool in iverilog vvp yosys; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done
cd "$root"
for file in rtl/alfpump_sequencer.sv model/alfpump_model.sv benches/sequencer_tb.sv benches/sequencer_reset.sv \
        "$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "missing $file"
done
rm -rf "$work"
mkdir -p "$work"

# A figure that its log prints exactly once
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "$log has no single '$name' line"
    echo "${lines##* }"
}

simulate() {
    local name=$1
    shift
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 \
        || { cat "$work/$name.compile.log" >&2; fail "$name does not compile"; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
        || { tail -n 20 "$work/$name.log" >&2; fail "$name did not finish"; }
    grep -q '\$finish called' "$work/$name.log" || fail "$name stopped before its end"
}

# BENCH AROUND THE MODEL
simulate bench benches/sequencer_tb.sv model/alfpump_model.sv rtl/alfpump_sequencer.sv
grep -E "^(FAIL|wake-ups|checks)" "$work/bench.log" || true
bench_failures=$(figure "$work/bench.log" failures)

# RESET TEST ON THE RTL
simulate reset_rtl benches/sequencer_reset.sv rtl/alfpump_sequencer.sv

# RESET TEST ON THE MAPPED GATES
# The kit's cell models carry their own unknown handling, which the RTL does not
# show. The mapping leaves out the cells that the stock flow will not place.
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys -q -l "$work/synth.log" -p "read_slang rtl/alfpump_sequencer.sv; synth -top alfpump_sequencer -flatten; \
    dfflibmap -liberty $liberty -dont_use *lpflow*; abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*; \
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean; \
    write_verilog -noattr $work/alfpump_sequencer_gates.v" > /dev/null \
    || fail "synthesis of the gates failed, see $work/synth.log"
simulate reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 benches/sequencer_reset.sv "$work/alfpump_sequencer_gates.v" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"

reset_failures=0
unknown_outputs=0
for run in reset_rtl reset_gates; do
    grep -E "^(FAIL|UNKNOWN|samples)" "$work/$run.log" | sed "s/^/$run: /" || true
    wrong=$(sed -n 's/^samples [0-9]*, wrong outputs \([0-9]*\)$/\1/p' "$work/$run.log")
    [ -n "$wrong" ] || fail "$run gives no count of wrong outputs"
    reset_failures=$((reset_failures + wrong))
    unknown_outputs=$((unknown_outputs + $(figure "$work/$run.log" unknown_outputs)))
done

# FIGURES
# A known but wrong READY in the reset test counts as a failed check.
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
