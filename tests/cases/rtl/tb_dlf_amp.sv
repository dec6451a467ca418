`timescale 1ns/1ps
// Bench of dlf_amp (M = 16): amplitude model amp = 10 mV x code against a target; pk_high =
// amplitude above target, registered once.  Checks: one step every M cycles exactly, the
// direction (pk_high lowers, else raises), settling into a two-code dither around the target,
// the clamps at 0 and 63 (no wrap), and the hold while disabled (reset code 28, the module's
// default); then a second instance with AMP_MAX_CODE = 50: reset code 40 set, clamp at 50; a
// step lands on the 3rd edge after its decision, ok low holds a decided step and ok high again
// lands it at once, freeze holds, and the override sets the code (clamped at 50) while en is
// high, and not while en is low (it lands when en rises again).
module tb_dlf_amp;
    `include "tb_check.svh"
    localparam int M = 16;
    logic rst_n;
    logic clk = 0, en = 0, pk_high;
    logic [5:0] code;
    logic step, up;
    int target_mv = 455;

    dlf_amp #(.M(M)) dut (   // the module's default reset code, 28 (iresclk_ctrl's)
        .clk(clk), .rst_n(rst_n), .en(en), .freeze(1'b0), .ok(1'b1), .ovr(1'b0), .ovr_code(6'd0),
        .pk_high(pk_high), .code(code), .step(step), .up(up));

    logic en2 = 0, freeze2 = 0, ok2 = 1, ovr2 = 0, pk2 = 0;
    logic [5:0] ovr_code2 = 6'd0, code2;
    logic step2, up2;
    dlf_amp #(.M(M), .RESET_CODE(40), .AMP_MAX_CODE(50)) dut2 (
        .clk(clk), .rst_n(rst_n), .en(en2), .freeze(freeze2), .ok(ok2), .ovr(ovr2),
        .ovr_code(ovr_code2), .pk_high(pk2), .code(code2), .step(step2), .up(up2));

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
        check(code == 6'd28, "reset code 28 (the default)");
        #1 en = 1;
        repeat (M * 22) @(posedge clk);   // 28 up to 45: 17 steps, and 5 of dither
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
        #1 en = 0;

        // AMP_MAX_CODE = 50.
        check(code2 == 6'd40, $sformatf("AMP_MAX_CODE 50: reset code %0d (expected 40)", code2));
        en2 = 1; pk2 = 0;
        repeat (M * 14) @(posedge clk);
        #1 check(code2 == 6'd50, $sformatf("AMP_MAX_CODE 50: clamps at 50 (code %0d)", code2));
        pk2 = 1;
        begin
            int n, c_dec, c_land;
            n = 0;
            // a step lands on the 3rd edge after its decision (the count's wrap), not before
            c_dec = -1; c_land = -1;
            while (dut2.pend && n < 3 * M) begin @(posedge clk); #1; n++; end   // one decided before
            while (code2 == 6'd50 && n < 3 * M) begin
                @(posedge clk); #1; n++;
                if (c_dec < 0 && dut2.pend) c_dec = n;
            end
            c_land = n;
            check(code2 == 6'd49 && c_dec > 0 && c_land - c_dec == 3,
                  $sformatf("ok high: a step decided on edge %0d lands on edge %0d (3 later)", c_dec, c_land));
            n = 0;
            ok2 = 0;
            repeat (M * 3) @(posedge clk);
            #1 check(code2 == 6'd49, "ok low: no step");
            ok2 = 1;
            while (code2 == 6'd49 && n < 5) begin @(posedge clk); #1; n++; end
            check(code2 == 6'd48 && n == 1, $sformatf("ok high again: the decided step lands at once (after %0d cycles)", n));
        end
        freeze2 = 1;
        repeat (M * 5) @(posedge clk);
        #1 check(code2 == 6'd48, $sformatf("freeze: code held at 48 (now %0d)", code2));
        ovr2 = 1; ovr_code2 = 6'd60;
        repeat (2) @(posedge clk);
        #1 check(code2 == 6'd48, "freeze holds against the override");
        freeze2 = 0;
        repeat (2) @(posedge clk);
        #1 check(code2 == 6'd50, $sformatf("override 60 clamped at 50 (code %0d)", code2));
        ovr_code2 = 6'd12;
        repeat (2) @(posedge clk);
        #1 check(code2 == 6'd12, $sformatf("override 12 (code %0d)", code2));
        // en low (band search, the wait for injection, injection): the override does not move
        // the code; it lands when en is high again (the next start-up's AMP cycle).
        en2 = 0; ovr_code2 = 6'd20;
        repeat (5) @(posedge clk);
        #1 check(code2 == 6'd12, $sformatf("override 20 written with en low: code held at 12 (now %0d)", code2));
        en2 = 1;
        @(posedge clk);
        #1 check(code2 == 6'd20, $sformatf("en high again: the override lands, code %0d (20)", code2));
        finish_bench("tb_dlf_amp");
    end
endmodule
