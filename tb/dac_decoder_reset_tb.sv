// Reset test of rtl/dac_decoder.sv (Icarus, iverilog -g2012), run by tb/run_logic.py.
//
// Every input starts unknown and the clock is not running. rst_n goes from x to 0 at time 0, as
// an edge (a nonblocking assignment, so that the register's process already waits on it: an RTL
// asynchronous reset that sees no edge leaves the outputs unknown). Each output bit is then read
// for x or z at three points: 1 ns into reset with the clock stopped (the asynchronous reset
// alone); after two clock edges in reset with the inputs still unknown; and one cycle after
// rst_n rises with known inputs.
// reset_unknowns counts the OUTPUT BITS (of 19: seg[14:0], bin[3:0]) that are x or z at one or
// more of the three points.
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
