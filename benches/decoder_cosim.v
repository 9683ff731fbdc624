// The decoder as one input and one output vector, for d_cosim (Icarus) in the long benches.
`timescale 1ps/1ps
module dac_decoder_cosim (
    input  logic [15:0] in,   // {test_idx[4:0], test_en, d[7:0], rst_n, clk}
    output logic [18:0] out   // {bin[3:0], seg[14:0]}
);
    dac_decoder u (
        .clk(in[0]), .rst_n(in[1]), .d(in[9:2]), .test_en(in[10]), .test_idx(in[15:11]),
        .seg(out[14:0]), .bin(out[18:15])
    );
endmodule
