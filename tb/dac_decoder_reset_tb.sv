// Reset test of the decoder: every output bit known after reset, from unknown inputs and clock.
`timescale 1ns/1ps
module dac_decoder_reset_tb;
    logic        clk;        // x: not running
    logic        rst_n;      // x
    logic [7:0]  d;          // x
    logic        test_en;    // x
    logic [4:0]  test_idx;   // x
    logic [14:0] seg;
    logic [3:0]  bin;

    dac_decoder dut (.clk(clk), .rst_n(rst_n), .d(d), .test_en(test_en), .test_idx(test_idx),
                     .seg(seg), .bin(bin));

    logic [18:0] unknown = '0;   // each bit ever x or z at a check

    task automatic look(input string where);
        logic [18:0] got;
        int here;
        got = {bin, seg};
        here = 0;
        for (int i = 0; i < 19; i++)
            if ($isunknown(got[i])) begin
                unknown[i] = 1'b1;
                here++;
            end
        $display("reset test, %s: bin,seg %b (%0d unknown)", where, got, here);
    endtask

    initial begin
        rst_n <= 1'b0;                      // x to 0 at time 0
        #1 look("1 ns into reset, clock stopped, inputs unknown");
        clk = 1'b0;
        #2.5 clk = 1'b1; #2.5 clk = 1'b0;
        #2.5 clk = 1'b1; #2.5 clk = 1'b0;
        #1 look("two clock edges in reset, inputs unknown");
        d = 8'h5A; test_en = 1'b0; test_idx = 5'd0;
        #1.5 rst_n = 1'b1;                   // between clock edges
        #2.5 clk = 1'b1; #2.5 clk = 1'b0;
        #1 look("one cycle after release, inputs known");
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
