# dac10_decoder as d_cosim: bits 1 to 4 stuck low

**Failure.** benches/dac10_decoder_cosim.inc, the 10-bit's decoder as d_cosim of
rtl/dac_decoder.sv at 5 + 5, failed tests/test_decoder_cosim.py: with test index 35 bin4 stayed
at 0, every other output right. The 8-bit's cases, 19 output bits, passed.

**Cause.** The wrapper had one output port, {bin, seg}, 36 bits wide at 5 + 5. ngspice's Icarus
shim (src/xspice/verilog/vpi.c and icarus_shim.c in its sources) keeps one 32-bit aval/bval word
a port: a port's bits past the 32nd never reach the d_cosim output vector. Bits 32 to 35 of
{bin, seg} are bin1 to bin4.

**Fix.** benches/decoder_cosim.v has two output ports, out_bin and then out_seg, each within 32
bits at both splits (5 and 31 at 5 + 5). The shim lays ports out in their order, each with its
most significant bit first, so d_cosim's output vector is still {bin, seg}: neither the 8-bit's
benches/decoder_cosim.inc nor the 10-bit's node lists changed. The input vector (19 bits at
5 + 5) stays one port.
