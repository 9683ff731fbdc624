// Self-checking bench of the decoder against a reference model written from the specification.
`timescale 1ns/1ps
module dac_decoder_tb;
    localparam real HALF = 2.5;  // ns: 200 MHz

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  d = 8'd0;
    logic        test_en = 1'b0;
    logic [4:0]  test_idx = 5'd0;
    logic [14:0] seg;
    logic [3:0]  bin;

    dac_decoder dut (.clk(clk), .rst_n(rst_n), .d(d), .test_en(test_en), .test_idx(test_idx),
                     .seg(seg), .bin(bin));

    // REFERENCE MODEL
    function automatic logic [18:0] model(input logic [7:0] code, input logic ten, input logic [4:0] idx);
        int n, k;
        logic [14:0] s;
        logic [3:0]  b;
        if (!ten) begin
            n = code / 16;                          // segments on: a count
            s = 15'((32'd1 << n) - 1);               // the lowest n of 15
            b = 4'(code % 16);
        end else begin
            k = idx;
            s = (k < 15) ? 15'(32'd1 << k) : 15'd0;
            b = (k >= 15 && k < 19) ? 4'(32'd1 << (k - 15)) : 4'd0;
        end
        return {b, s};
    endfunction

    logic [18:0] expected;                            // the model's register: {bin, seg}
    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) expected <= 19'd0;       // reset: every group to the dump
        else                expected <= model(d, test_en, test_idx);

    // CHECKING
    int failures = 0, checks = 0, shown = 0;        // failures: output bits unequal to the model, over all checks
    bit [255:0] code_seen = '0;                      // codes loaded in normal mode
    bit [31:0]  idx_seen = '0;                       // indices loaded in test mode
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (test_en) idx_seen[test_idx] = 1'b1;
            else         code_seen[d] = 1'b1;
        end

    task automatic check(input string where);
        logic [18:0] got, bad;
        int wrong;
        got = {bin, seg};
        bad = got ^ expected;
        wrong = 0;
        for (int i = 0; i < 19; i++)
            if (got[i] !== expected[i]) wrong++;
        checks++;
        if (wrong) begin
            failures += wrong;
            if (shown < 20) begin
                shown++;
                $display("MISMATCH at %0t ps (%s): d %0d test_en %0b test_idx %0d: bin,seg %b, model %b (%0d bits)",
                         $time, where, d, test_en, test_idx, got, expected, wrong);
            end
        end
    endtask

    // one cycle: new inputs on clk falling, the register checked before clk rising (still the old
    // value) and on the next clk falling (the new one)
    task automatic cycle(input logic [7:0] code, input logic ten, input logic [4:0] idx);
        d = code; test_en = ten; test_idx = idx;
        #(HALF - 0.5) check("before the edge");
        #0.5 clk = 1'b1;
        #HALF clk = 1'b0;
        #0 check("after the edge");
    endtask

    logic [7:0] lfsr = 8'hA7;
    function automatic logic [7:0] next_lfsr(input logic [7:0] x);  // x^8 + x^6 + x^5 + x^4 + 1
        return {x[6:0], x[7] ^ x[5] ^ x[4] ^ x[3]};
    endfunction

    // SEQUENCE
    initial begin
        // reset from time 0: an edge from x at once (nonblocking, so the register's process waits)
        rst_n <= 1'b0;
        repeat (3) begin
            cycle(8'hFF, 1'b0, 5'd0);                // the clock and data run, the outputs stay at the dump
        end
        rst_n = 1'b1;                                 // released on clk falling

        // normal mode: every code in order, then all of them scrambled (37 is odd: a permutation)
        for (int c = 0; c < 256; c++) cycle(8'(c), 1'b0, 5'd0);
        for (int c = 0; c < 256; c++) cycle(8'((c * 37 + 11) % 256), 1'b0, 5'd0);

        // test mode: every index, two cycles each with other data; then scrambled, some with
        // test_en dropped in between
        for (int k = 0; k < 32; k++) begin
            lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b1, 5'(k));
            lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b1, 5'(k));
        end
        for (int k = 0; k < 32; k++) begin
            lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b1, 5'((k * 13 + 7) % 32));
            if (k % 3 == 0) begin lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b0, 5'(k)); end
        end

        // reset in the middle of a sequence: code 255 loaded (every group on), then rst_n falls
        // 1 ns after clk falling, with no clock edge near
        cycle(8'd254, 1'b0, 5'd0);
        cycle(8'd255, 1'b0, 5'd0);
        d = 8'd255;
        #1.0 rst_n = 1'b0;
        #0.2 check("0.2 ns after rst_n fell");
        #(HALF - 1.2 - 0.5) check("reset, before the edge");
        #0.5 clk = 1'b1;
        #HALF clk = 1'b0;
        #0 check("reset, after the edge");
        for (int k = 0; k < 3; k++) begin            // held low with the clock and inputs moving
            lfsr = next_lfsr(lfsr); cycle(lfsr, k[0], 5'(k + 14));
        end
        rst_n = 1'b1;                                 // released on clk falling
        cycle(8'd255, 1'b0, 5'd0);                    // correct again at the first edge
        cycle(8'd0, 1'b0, 5'd0);
        for (int k = 0; k < 40; k++) begin
            lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b0, 5'd0);
            lfsr = next_lfsr(lfsr); cycle(lfsr, 1'b1, lfsr[4:0]);
        end

        // coverage: a code or an index never loaded counts as a failure
        for (int c = 0; c < 256; c++) if (!code_seen[c]) failures++;
        for (int k = 0; k < 32; k++) if (!idx_seen[k]) failures++;
        $display("logic bench: %0d checks of 19 output bits, %0d codes and %0d test indices loaded",
                 checks, $countones(code_seen), $countones(idx_seen));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $display("logic bench: TIMEOUT, the sequence did not finish");
        $fatal(1);
    end
endmodule
