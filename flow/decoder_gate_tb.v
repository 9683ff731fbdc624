// Design-time check of the mapped decoder: every (test_en, test_idx, d) input against the
// expected outputs written from the decoder's definition, on the yosys netlist with the
// kit's cell models (Icarus). Prints "decoder_gate: N checked, M failed" and finishes.
// Run by flow/decoder_gate_check.sh (also compiles against rtl/dac_decoder.sv, as a check of the check).
`timescale 1ns/1ps
module decoder_gate_tb;
    reg clk = 0, rst_n = 1, test_en = 0;  // rst_n falls at 0.5 ns: an edge for the asynchronous reset
    reg [7:0] d = 0;
    reg [4:0] test_idx = 0;
    wire [14:0] seg;
    wire [3:0] bin;
    reg [14:0] want_seg;
    reg [3:0] want_bin;
    integer te, ti, code, i, checked = 0, failed = 0;
    dac_decoder dut (.clk(clk), .rst_n(rst_n), .d(d), .test_en(test_en), .test_idx(test_idx),
                     .seg(seg), .bin(bin));
    task expect_now;
        begin
            want_seg = 0; want_bin = 0;
            if (test_en) begin
                if (test_idx < 15) want_seg[test_idx] = 1'b1;
                else if (test_idx < 19) want_bin[test_idx - 15] = 1'b1;
            end else begin
                for (i = 0; i < 15; i = i + 1) want_seg[i] = (d[7:4] > i);
                want_bin = d[3:0];
            end
        end
    endtask
    initial begin
        #0.5 rst_n = 0;
        #0.5;
        if (seg !== 15'd0 || bin !== 4'd0) begin
            failed = failed + 1; $display("FAIL reset: seg=%b bin=%b", seg, bin);
        end
        checked = checked + 1;
        #4 rst_n = 1;
        for (te = 0; te < 2; te = te + 1)
            for (ti = 0; ti < 32; ti = ti + 1)
                for (code = 0; code < 256; code = code + 1) begin
                    test_en = te; test_idx = ti; d = code;
                    #2 clk = 1;
                    #1;
                    expect_now;
                    checked = checked + 1;
                    if (seg !== want_seg || bin !== want_bin) begin
                        failed = failed + 1;
                        if (failed < 10)
                            $display("FAIL te=%0d idx=%0d d=%0d: seg=%b want %b, bin=%b want %b",
                                     te, ti, code, seg, want_seg, bin, want_bin);
                    end
                    #2 clk = 0;
                end
        // asynchronous reset with the clock stopped
        d = 8'hff; test_en = 0;
        #2 clk = 1; #2 clk = 0;
        #1 rst_n = 0; #1;
        checked = checked + 1;
        if (seg !== 15'd0 || bin !== 4'd0) begin
            failed = failed + 1; $display("FAIL async reset: seg=%b bin=%b", seg, bin);
        end
        $display("decoder_gate: %0d checked, %0d failed", checked, failed);
        $finish;
    end
endmodule
