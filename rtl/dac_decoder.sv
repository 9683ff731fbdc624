// Thermometer decoder of the DAC, registered on clk rising, with the production test mode.
module dac_decoder #(
    parameter  int SEG_BITS = 4,                        // 4 + 4: the 8-bit; 5 + 5: the 10-bit
    parameter  int BIN_BITS = 4,
    localparam int BITS     = SEG_BITS + BIN_BITS,
    localparam int SEGS     = (1 << SEG_BITS) - 1,
    localparam int IDX_BITS = $clog2(SEGS + BIN_BITS)  // 5 for 19 groups, 6 for 36
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [BITS-1:0]     d,
    input  logic                test_en,
    input  logic [IDX_BITS-1:0] test_idx,
    output logic [SEGS-1:0]     seg,
    output logic [BIN_BITS-1:0] bin
);
    logic [SEGS-1:0]     seg_next;
    logic [BIN_BITS-1:0] bin_next;

    always_comb begin
        seg_next = '0;
        bin_next = '0;
        if (test_en) begin
            // TEST MODE: index 0..SEGS-1 one segment, the next BIN_BITS one binary bit each, the rest all to the dump
            for (int i = 0; i < SEGS; i++)
                seg_next[i] = (test_idx == IDX_BITS'(i));
            for (int j = 0; j < BIN_BITS; j++)
                bin_next[j] = (test_idx == IDX_BITS'(j + SEGS));
        end else begin
            // NORMAL MODE
            for (int i = 0; i < SEGS; i++)
                seg_next[i] = (d[BITS-1:BIN_BITS] > SEG_BITS'(i));
            bin_next = d[BIN_BITS-1:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // reset: every group to the dump
            seg <= '0;
            bin <= '0;
        end else begin
            seg <= seg_next;
            bin <= bin_next;
        end
    end
endmodule
