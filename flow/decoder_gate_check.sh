#!/bin/sh
# Design-time check of the mapped decoder netlist (build/decoder/dac_decoder.v) in Icarus with
# the kit's cell models: all 16384 input words and the asynchronous reset; the same bench runs
# on rtl/dac_decoder.sv first. Exit 1 on any failure, a missing netlist or a bench that does not
# finish.
set -e
cd "$(dirname "$0")/.."
net=build/decoder/dac_decoder.v
[ -f "$net" ] || { echo "decoder_gate_check: $net is missing: run 'make decoder'" >&2; exit 1; }
rm -f build/decoder/gate_tb.vvp build/decoder/rtl_tb.vvp
iverilog -g2012 -o build/decoder/rtl_tb.vvp flow/decoder_gate_tb.v rtl/dac_decoder.sv 2>&1 | grep -v "sorry: constant selects" || true
[ -f build/decoder/rtl_tb.vvp ] || { echo "decoder_gate_check: iverilog failed on the RTL" >&2; exit 1; }
rtl=$(vvp -n build/decoder/rtl_tb.vvp)
echo "RTL: $(echo "$rtl" | grep '^decoder_gate:')"
echo "$rtl" | grep -q "^decoder_gate: [0-9]* checked, 0 failed$" || { echo "$rtl" | tail -12; exit 1; }
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
iverilog -g2012 -o build/decoder/gate_tb.vvp -DFUNCTIONAL -DUNIT_DELAY=#0 flow/decoder_gate_tb.v "$net" \
    "$lib/sg13g2_stdcell.v" "$lib/sg13g2_udp.v" 2>&1 | grep -v -i -e "warning" -e "sorry: ifnone" || true
[ -f build/decoder/gate_tb.vvp ] || { echo "decoder_gate_check: iverilog failed" >&2; exit 1; }
out=$(vvp -n build/decoder/gate_tb.vvp)
echo "$out" | grep -v '\$finish' | tail -12
echo "$out" | grep -q "^decoder_gate: [0-9]* checked, 0 failed$" || exit 1
