// The decoder as one input vector and its outputs, for d_cosim (Icarus) in the long benches.
`timescale 1ps/1ps
module dac_decoder_cosim #(
    parameter  int SEG_BITS = 4,                        // 4 + 4: the 8-bit; 5 + 5: the 10-bit (iverilog -P)
    parameter  int BIN_BITS = 4,
    localparam int BITS     = SEG_BITS + BIN_BITS,
    localparam int SEGS     = (1 << SEG_BITS) - 1,
    localparam int IDX_BITS = $clog2(SEGS + BIN_BITS)
) (
    input  logic [IDX_BITS+BITS+2:0] in,        // {test_idx, test_en, d, rst_n, clk}
    // d_cosim's Icarus shim passes at most 32 bits a port: two ports, in this order d_cosim's
    // output vector {bin, seg}
    output logic [BIN_BITS-1:0]      out_bin,
    output logic [SEGS-1:0]          out_seg
);
    dac_decoder #(.SEG_BITS(SEG_BITS), .BIN_BITS(BIN_BITS)) u (
        .clk(in[0]), .rst_n(in[1]), .d(in[BITS+1:2]), .test_en(in[BITS+2]), .test_idx(in[IDX_BITS+BITS+2:BITS+3]),
        .seg(out_seg), .bin(out_bin)
    );
endmodule
