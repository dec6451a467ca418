`timescale 1ns/1ps
// tb_qmon_ctrl_inv: the monitor bench's wrapper (benches/cosim/qmon_ctrl_inv.sv) against
// qmon_ctrl itself on the same inputs: qmon_code_n, qmon_swap_n and qmon_en_n must be the
// inverse of qmon_code, qmon_swap and qmon_en, and busy, done and reading equal, on every
// cycle of two readings with a pseudo-random comparator decision (a fixed LFSR seed).
module tb_qmon_ctrl_inv;
    logic clk = 0, rst_n = 0, start = 0, hi = 0;
    logic [5:0] code, code_n;
    logic sw, sw_n, en, en_n, busy, busy_w, done, done_w;
    logic [6:0] rd, rd_w;
    logic [7:0] lfsr = 8'hA5;
    int fails = 0, checks = 0;
    qmon_ctrl #(.SETTLE(0), .SETTLE_SWAP(1)) ref_i (.clk, .rst_n, .start, .qmon_high(hi),
        .qmon_code(code), .qmon_swap(sw), .qmon_en(en), .busy, .done, .reading(rd));
    qmon_ctrl_inv #(.SETTLE(0), .SETTLE_SWAP(1)) dut (.clk, .rst_n, .start, .qmon_high(hi),
        .qmon_code_n(code_n), .qmon_swap_n(sw_n), .qmon_en_n(en_n), .busy(busy_w),
        .done(done_w), .reading(rd_w));
    always #5 clk = ~clk;
    always @(negedge clk) begin
        checks++;
        if (code_n !== ~code || sw_n !== ~sw || en_n !== ~en || busy_w !== busy
            || done_w !== done || rd_w !== rd) begin
            fails++;
            $display("FAIL: t=%0t code %0d/%0d swap %b/%b en %b/%b", $time, code, code_n, sw, sw_n, en, en_n);
        end
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        hi = lfsr[0];
    end
    int n_en = 0, n_sw = 0;
    always @(posedge en) n_en++;
    always @(posedge sw) n_sw++;
    initial begin
        #12 rst_n = 1;
        repeat (2) begin
            @(negedge clk) start = 1;
            @(negedge clk) start = 0;
            wait (done);
            @(negedge clk);
        end
        // the case must have exercised both outputs that toggle least
        if (n_en != 2 || n_sw != 2) begin
            fails++;
            $display("FAIL: enable rose %0d and swap %0d times, not 2 each", n_en, n_sw);
        end
        $display("RESULT tb_qmon_ctrl_inv failures = %0d checks = %0d", fails, checks);
        $finish;
    end
endmodule
