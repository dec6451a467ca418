`timescale 1ns/1ps
// Bench of dlf_amp (M = 16): amplitude model amp = 10 mV x code against a target; pk_high =
// amplitude above target, registered once.  Checks: one step every M cycles exactly, the
// direction (pk_high lowers, else raises), settling into a two-code dither around the target,
// the clamps at 0 and 63 (no wrap), and the hold while disabled.
module tb_dlf_amp;
    `include "tb_check.svh"
    localparam int M = 16;
    logic rst_n;
    logic clk = 0, en = 0, pk_high;
    logic [5:0] code;
    logic step, up;
    int target_mv = 455;

    dlf_amp #(.M(M), .RESET_CODE(40)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .pk_high(pk_high), .code(code), .step(step), .up(up));

    always #4.571 clk = ~clk;
    always @(posedge clk) pk_high <= (10 * int'(code) > target_mv);

    // Spacing of code changes.
    int last_change = -1, cyc = 0, bad_spacing = 0, changes = 0;
    logic [5:0] prev;
    always @(posedge clk) begin
        cyc++;
        #1;
        if (rst_n && code !== prev) begin
            if (last_change >= 0 && en && cyc - last_change != M) bad_spacing++;
            last_change = cyc;
            changes++;
        end
        prev = code;
    end

    initial rst_n = 1'b0;   // an x -> 0 event at time 0: the asynchronous reset
    initial begin
        int lo, hi;
        repeat (3) @(posedge clk);
        #1 rst_n = 1;
        check(code == 6'd40, "reset code 40");
        #1 en = 1;
        repeat (M * 12) @(posedge clk);
        lo = 63; hi = 0;
        repeat (M * 8) begin
            @(posedge clk); #1;
            if (code < lo) lo = code;
            if (code > hi) hi = code;
        end
        check(lo == 45 && hi == 46, $sformatf("target 455 mV: dithers between codes %0d and %0d (expected 45, 46)", lo, hi));
        check(bad_spacing == 0 && changes >= 10, $sformatf("one step every %0d cycles (%0d changes, %0d badly spaced)", M, changes, bad_spacing));

        // Hold while disabled.
        #1 en = 0;
        begin
            logic [5:0] c0;
            @(posedge clk); #1 c0 = code;
            target_mv = 5000;
            repeat (M * 10) @(posedge clk);
            #1 check(code == c0, $sformatf("disabled: code held at %0d for %0d cycles", c0, M * 10));
        end

        // Clamp at 63: target above reach.
        #1 en = 1;
        repeat (M * 40) @(posedge clk);
        #1 check(code == 6'd63, $sformatf("target above reach: clamps at 63 (code %0d)", code));
        repeat (M * 4) @(posedge clk);
        #1 check(code == 6'd63, "stays at 63, no wrap");

        // Clamp at 0: every decision "high".
        target_mv = -1;
        repeat (M * 70) @(posedge clk);
        #1 check(code == 6'd0, $sformatf("target below reach: clamps at 0 (code %0d)", code));
        repeat (M * 4) @(posedge clk);
        #1 check(code == 6'd0, "stays at 0, no wrap");
        check(!up, "direction flag: down while pk_high");
        finish_bench("tb_dlf_amp");
    end
endmodule
