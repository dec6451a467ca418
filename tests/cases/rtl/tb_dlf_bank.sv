`timescale 1ns/1ps
// Bench of dlf_bank: band search around a simple frequency model of the oscillator.
//   f(code) = F0 - STEP * code (MHz): higher code = more capacitance = lower frequency.
//   decision: early (oscillator fast) when f(code) > fref, else late; registered twice (the
//   detector's retiming and the top's input register), and flipped on a fixed-seed fraction
//   of the samples (1 in 8) to exercise the majority vote.
//   osc_ph: the phase sampler's Gray code of the oscillator's phase against the reference in
//   half oscillator cycles, which moves 128 (f(code) - fref) / fref states a clk cycle (64
//   oscillator cycles), registered once (the top's input register).
// Cases: references inside the bank (the code must end at the nearer of the bracket's codes c
// and c+1, f(c) > fref > f(c+1); the references sit 3 MHz or more from the bracket's middle), at both ends of the bank, above and below the bank (fail must rise
// and the code rest at that end), and the freeze: the code never moves on an edge where
// inj_en was high (random inj_en pulses during searches, and inj_en held high throughout).
// Also: ok high only every other cycle (a vote waits for it), freeze (loss of reference) holds
// the state and the code, and the override sets the code and done at once while en is high,
// but neither with en low (before band search, after it) nor under inj_en.  Walk (the
// sequencer's relock): the search starts at the present code with the neighbour check and
// walks from there, two codes off on either side, with no successive approximation.
module tb_dlf_bank;
    `include "tb_check.svh"
    localparam real F0 = 7300.0, STEP = 15.0;
    logic rst_n;
    logic clk = 0, en = 0, inj_en = 0, freeze = 0, ok = 1, ovr = 0, walk = 0;
    logic [4:0] ovr_code = 5'd7;
    logic early, late;
    logic [4:0] code;
    logic [1:0] osc_ph = 2'b00;
    logic done, fail;
    real  fref;
    real  ph_states = 0.0;
    bit   stuck = 0;            // the sampler's code held (no travel)
    int   err_permille = 125;
    int   force_early_code = -1;    // a code whose every decision reads early (a wrong vote)
    integer seed = 12345, seed2 = 777;
    bit   inj_random = 0;
    int   moved_under_inj = 0;

    dlf_bank #(.N(8), .SETTLE(4), .M(64)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .inj_en(inj_en), .freeze(freeze), .ok(ok),
        .ovr(ovr), .ovr_code(ovr_code), .walk(walk), .early(early), .late(late),
        .osc_ph(osc_ph), .code(code), .done(done), .fail(fail));

    always #4.571 clk = ~clk;

    // Frequency model and detector latency (two flops).
    logic d1, d2;
    always @(posedge clk) begin
        bit e;
        e = ((F0 - STEP * code) > fref);
        if ($unsigned($random(seed)) % 1000 < err_permille) e = !e;
        if (code == force_early_code) e = 1'b1;
        d1 <= e;
        d2 <= d1;
    end
    assign early = d2;
    assign late  = ~d2;

    // The phase sampler: the divide-by-2 state floor(ph_states) mod 4, Gray coded.
    always @(posedge clk) begin
        int k;
        if (!stuck) ph_states = ph_states + 128.0 * ((F0 - STEP * code) - fref) / fref;
        k = int'($floor(ph_states)) % 4;
        if (k < 0) k += 4;
        osc_ph <= (k == 0) ? 2'b00 : (k == 1) ? 2'b01 : (k == 2) ? 2'b11 : 2'b10;
    end

    // Freeze monitor: the code must not change across an edge where inj_en was high.
    logic [4:0] code_before;
    logic       inj_before;
    always @(posedge clk) begin
        code_before = code;
        inj_before  = inj_en;
        #1;
        if (rst_n && inj_before && code !== code_before) moved_under_inj++;
    end
    // Random injection pulses while a search runs (when enabled).
    always @(negedge clk) if (inj_random) inj_en <= ($unsigned($random(seed2)) % 4 == 0);
    bit ok_toggle = 0;
    always @(negedge clk) if (ok_toggle) ok <= !ok;

    // The nearer of the bracket's codes c (the last "early" one) and c+1.
    function automatic int expect_code(real fr);
        for (int c = 31; c >= 0; c--)
            if ((F0 - STEP * c) > fr)
                return (c < 31 && fr - (F0 - STEP * (c + 1)) < (F0 - STEP * c) - fr) ? c + 1 : c;
        return -1;
    endfunction

    // One band search at reference fr; cycles = clk cycles until done or fail.
    `define SEARCH(fr, cycles) \
        fref = fr; \
        #1 en = 0; \
        repeat (3) @(posedge clk); \
        #1 en = 1; \
        cycles = 0; \
        while (!done && !fail && cycles < 5000) begin @(posedge clk); cycles++; end \
        #1;

    // nearer codes: c+1, c+1, c, c+1, c+1, c, c, c (the bracket's c: 19, 9, 29, 25, 0, 30, 13, 0)
    real refs[8] = '{7003.0, 7152.5, 6861.0, 6911.0, 7288.0, 6849.0, 7100.2, 7296.0};
    initial rst_n = 1'b0;   // an x -> 0 event at time 0: the asynchronous reset
    initial begin
        int cyc, exp_c;
        fref = 7000.0;
        repeat (3) @(posedge clk);
        rst_n = 1;
        #1 check(code == 5'd16 && !done && !fail, "reset: code 16, no done, no fail");

        foreach (refs[i]) begin
            `SEARCH(refs[i], cyc)
            exp_c = expect_code(refs[i]);
            check(done && !fail && code == exp_c,
                  $sformatf("fref %.1f MHz: done after %0d cycles at code %0d (expected %0d: f=%.1f > fref > %.1f)",
                            refs[i], cyc, code, exp_c, F0 - STEP * exp_c, F0 - STEP * (exp_c + 1)));
            repeat (20) @(posedge clk);
            #1 check(code == exp_c && done, $sformatf("fref %.1f MHz: code held after done", refs[i]));
        end

        // Outside the bank: above f(0) and below f(31).
        `SEARCH(7400.0, cyc)
        check(fail && !done && code == 5'd0,
              $sformatf("fref 7400 MHz (above the bank): fail after %0d cycles, code %0d", cyc, code));
        `SEARCH(6700.0, cyc)
        check(fail && !done && code == 5'd31,
              $sformatf("fref 6700 MHz (below the bank): fail after %0d cycles, code %0d", cyc, code));
        #1 en = 0;
        @(posedge clk); #1;
        check(!fail && !done, "en low clears done and fail");

        // Error-free decisions: the search takes 5 SAR votes and 2 checks, each of SETTLE + N = 12
        // samples and applied on the 3rd edge after its last one, then the travel at c+1 and c,
        // each of SETTLE + M = 68 samples and applied on the 3rd edge after its last one.
        err_permille = 0;
        `SEARCH(7003.0, cyc)
        check(done && code == expect_code(7003.0) && cyc == 7 * 15 + 2 * 71 + 3,
              $sformatf("no decision errors: done in %0d cycles (%0d: the idle cycle, 7 votes of 15, 2 travels of 71, done)",
                        cyc, 7 * 15 + 2 * 71 + 3));
        // A wrong vote: code 20, 3 MHz below 7003 MHz, reads early; the neighbour check then
        // ends on the pair 20, 21 (the same 7 votes), and the travel's walk (21 slow, 20 slow,
        // 19 fast) finds the bracket 19, 20 and the nearer code 20 (a code more: a travel of 71
        // cycles).
        force_early_code = 20;
        begin
            int cyc_w;
            `SEARCH(7003.0, cyc_w)
            check(done && code == 5'd20 && cyc_w == cyc + 71,
                  $sformatf("a wrong vote at code 20: done at code %0d (expected 20) after %0d cycles (%0d)",
                            code, cyc_w, cyc + 71));
        end
        force_early_code = -1;
        // A sampler that reads no travel (its code stuck): the walk ends on the votes' c after 4
        // codes.
        begin
            int cyc_s;
            stuck = 1;
            `SEARCH(7003.0, cyc_s)
            stuck = 0;
            check(done && code == 5'd19 && cyc_s == 7 * 15 + 4 * 71 + 3,
                  $sformatf("no travel read: done at the votes' code %0d (expected 19) after %0d cycles (%0d)",
                            code, cyc_s, 7 * 15 + 4 * 71 + 3));
        end
        // ok every other cycle (as ref_fresh with the reference running): each of the 7 votes
        // and 2 travels waits at most one cycle for it.
        begin
            int cyc_ok;
            ok_toggle = 1;
            `SEARCH(7003.0, cyc_ok)
            ok_toggle = 0; ok = 1;
            check(done && code == expect_code(7003.0) && cyc_ok >= cyc && cyc_ok <= cyc + 9,
                  $sformatf("ok every other cycle: done in %0d cycles (%0d with ok always)", cyc_ok, cyc));
        end
        // freeze in the middle of a search: nothing moves; released, the search ends right.
        begin
            logic [4:0] c0;
            fref = 6911.0;
            #1 en = 0;
            repeat (3) @(posedge clk);
            #1 en = 1;
            repeat (30) @(posedge clk);
            #1 freeze = 1; c0 = code;
            fref = 6700.0;   // would drive the code to 31
            repeat (300) @(posedge clk);
            #1 check(code == c0 && !done && !fail,
                     $sformatf("freeze: code held at %0d for 300 cycles (now %0d)", c0, code));
            fref = 6911.0;
            freeze = 0;
            cyc = 0;
            while (!done && !fail && cyc < 5000) begin @(posedge clk); cyc++; end
            #1 check(done && code == expect_code(6911.0),
                     $sformatf("after the freeze: done at code %0d (expected %0d)", code, expect_code(6911.0)));
        end
        // Override: the code follows ovr_code and done rises at once while en is high; with en
        // low (before band search, the wait for injection, the edge on which inj_en rises,
        // injection) and under inj_en the code holds.
        begin
            logic [4:0] c0;
            #1 en = 0; ovr = 1; ovr_code = 5'd7; c0 = code;
            repeat (3) @(posedge clk); #1;
            check(code == c0 && c0 != 5'd7,
                  $sformatf("override with en low: code holds at %0d (ovr_code 7)", code));
            en = 1;
            repeat (3) @(posedge clk); #1;
            check(code == 5'd7 && done && !fail, "override with en high: code 7, done at once");
            en = 0; ovr_code = 5'd12;                 // the wait for injection (WAIT_INJ)
            repeat (4) @(posedge clk); #1;
            check(code == 5'd7, $sformatf("override changed with en low after done: code holds at 7 (now %0d)", code));
            inj_en = 1; ovr_code = 5'd25;             // the edge on which inj_en rises, and on
            repeat (5) @(posedge clk); #1;
            check(code == 5'd7, $sformatf("override under inj_en: code stays 7 (now %0d)", code));
            inj_en = 0;
            @(posedge clk); #1;
            check(code == 5'd7, $sformatf("inj_en falls, en low: code stays 7 (now %0d)", code));
            en = 1;
            @(posedge clk); #1;
            check(code == 5'd25, $sformatf("override with en high again: code %0d (expected 25)", code));
        end
        ovr = 0; en = 0;
        err_permille = 125;

        // Freeze: inj_en held high with en high: the code must not move at all.
        #1 en = 0;
        @(posedge clk);
        #1 inj_en = 1; en = 1;
        begin
            logic [4:0] c0;
            c0 = code;
            fref = 6700.0;   // would drive the code to 31
            repeat (400) @(posedge clk);
            #1 check(code == c0 && !done && !fail, $sformatf("inj_en high: code frozen at %0d for 400 cycles (now %0d, done %0b fail %0b)", c0, code, done, fail));
        end
        #1 inj_en = 0; en = 0;

        // Freeze: random inj_en pulses during searches: no move under inj_en, and the searches
        // still end right (they only take longer).
        inj_random = 1;
        `SEARCH(7050.0, cyc)
        inj_random = 0; @(negedge clk); inj_en = 0;
        check(done && code == expect_code(7050.0),
              $sformatf("random inj_en pulses: search still ends at code %0d (expected %0d) after %0d cycles",
                        code, expect_code(7050.0), cyc));
        check(moved_under_inj == 0,
              $sformatf("code moved on %0d edges with inj_en high (must be 0)", moved_under_inj));

        // Walk: from the code of the last search, a reference two codes lower and then two
        // codes higher; error-free decisions, so the votes can be counted: the check at the
        // present code, two walking steps and the check of the next code, each of 15 cycles.
        err_permille = 0;
        begin
            int c0, tr0;
            int first_trial;
            c0 = code;                       // the bracket of 7050 MHz
            walk = 1;
            fref = F0 - STEP * (c0 + 2) - 1.0;   // the bracket moved two codes up: c0 + 2
            #1 en = 0;
            repeat (3) @(posedge clk);
            #1 en = 1;
            @(posedge clk); @(posedge clk); #1 first_trial = code;
            cyc = 2;
            while (!done && !fail && cyc < 5000) begin @(posedge clk); cyc++; end
            #1 check(first_trial == c0 && done && code == expect_code(fref) && cyc < 6 * 15 + 2 * 71,
                     $sformatf("walk: first trial at the present code %0d (%0d), done at %0d (expected %0d) after %0d cycles",
                               c0, first_trial, code, expect_code(fref), cyc));
            fref = F0 - STEP * (c0 - 1) + 1.0;   // the bracket now at c0 - 2, four codes down
            tr0 = code;
            #1 en = 0;
            repeat (3) @(posedge clk);
            #1 en = 1;
            cyc = 0;
            while (!done && !fail && cyc < 5000) begin @(posedge clk); cyc++; end
            #1 check(done && code == expect_code(fref) && cyc < 7 * 15 + 2 * 71,
                     $sformatf("walk down from %0d: done at %0d (expected %0d) after %0d cycles",
                               tr0, code, expect_code(fref), cyc));
            walk = 0;
        end
        finish_bench("tb_dlf_bank");
    end
endmodule
