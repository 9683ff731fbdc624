// dac_decoder: thermometer decoder of the pyrite-steer DAC, with the production test mode.
//
// Normal mode (test_en = 0): seg[i] = (d[7:4] > i) for the 15 unary segments, bin = d[3:0].
// Test mode (test_en = 1): test_idx 0..14 turns on seg[test_idx] alone, 15..18 turns on
// bin[test_idx - 15] alone, 19..31 turns every output off (all groups to the dump).
// Outputs are registered on clk rising; rst_n low clears them asynchronously (all to the dump).
// The latches downstream sample seg/bin on the following clk falling edge.
module dac_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic        test_en,
    input  logic [4:0]  test_idx,
    output logic [14:0] seg,
    output logic [3:0]  bin
);
    logic [14:0] seg_next;
    logic [3:0]  bin_next;

    always_comb begin
        seg_next = '0;
        bin_next = '0;
        if (test_en) begin
            for (int i = 0; i < 15; i++)
                seg_next[i] = (test_idx == 5'(i));
            for (int j = 0; j < 4; j++)
                bin_next[j] = (test_idx == 5'(j + 15));
        end else begin
            for (int i = 0; i < 15; i++)
                seg_next[i] = (d[7:4] > 4'(i));
            bin_next = d[3:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seg <= '0;
            bin <= '0;
        end else begin
            seg <= seg_next;
            bin <= bin_next;
        end
    end
endmodule
