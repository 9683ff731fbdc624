// Thermometer decoder of the DAC, registered on clk rising, with the production test mode.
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
            // TEST MODE: index 0..14 one segment, 15..18 one binary bit, 19..31 all to the dump
            for (int i = 0; i < 15; i++)
                seg_next[i] = (test_idx == 5'(i));
            for (int j = 0; j < 4; j++)
                bin_next[j] = (test_idx == 5'(j + 15));
        end else begin
            // NORMAL MODE
            for (int i = 0; i < 15; i++)
                seg_next[i] = (d[7:4] > 4'(i));
            bin_next = d[3:0];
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
