`timescale 1ns/1ps
// Bench of seq with short counts (BIAS_WAIT 10, AMP_REV 3, AMP_MAX 200, INJ_WAIT 5).
// Checks the order BIAS -> AMP -> BAND -> WAIT_INJ -> INJ with the enables of each state,
// the exact BIAS wait and injection delay, the end of AMP on reversals and on AMP_MAX, the FAIL
// path (band_fail high, inj_en never), bias_en always high, restart with its clear pulse, the
// amplitude override (AMP ends at once), and loss of reference: lor_trip from INJ and from
// BAND gives LOR (inj_en low on that same edge), held until restart; lor_trip in the cycle of
// the clear pulse is ignored; FAIL stays FAIL.  Relock (RELOCK_WAIT 6): lol in INJ with
// relock_en high held 6 cycles gives BAND with walk high and one relock pulse (injection
// gated); walk falls when the search is done and injection comes back after INJ_WAIT; lol
// shorter than the wait, lol with relock_en low, and lol followed by lor_trip within the wait
// give no relock.
module tb_seq;
    `include "tb_check.svh"
    localparam int BIAS_WAIT = 10, AMP_REV = 3, AMP_MAX = 200, INJ_WAIT = 5, RELOCK_WAIT = 6;
    logic rst_n;
    logic clk = 0, restart = 0, amp_step = 0, amp_up = 0, bank_done = 0, bank_fail = 0;
    logic lor_trip = 0, amp_skip = 0, lol = 0, relock_en = 1;
    logic walk, relock;
    int   n_relock = 0;
    logic [2:0] state;
    logic bias_en, amp_en, bank_en, inj_en, band_fail, clear;
    bit   reversing = 1;
    int   bias_low = 0, inj_and_bank = 0;

    seq #(.BIAS_WAIT(BIAS_WAIT), .AMP_REV(AMP_REV), .AMP_MAX(AMP_MAX), .INJ_WAIT(INJ_WAIT),
          .RELOCK_WAIT(RELOCK_WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .restart(restart), .amp_step(amp_step), .amp_up(amp_up),
        .bank_done(bank_done), .bank_fail(bank_fail), .lor_trip(lor_trip), .amp_skip(amp_skip),
        .lol(lol), .relock_en(relock_en),
        .bias_en(bias_en), .amp_en(amp_en), .bank_en(bank_en), .inj_en(inj_en),
        .band_fail(band_fail), .clear(clear), .walk(walk), .relock(relock), .state(state));

    always #4.571 clk = ~clk;

    // Amplitude loop stand-in: a step every 4 cycles while amp_en; the direction alternates
    // from the 3rd step on (when reversing), else always up.
    int nstep = 0, k = 0;
    always @(posedge clk) begin
        #1;
        amp_step = 0;
        if (amp_en) begin
            k++;
            if (k % 4 == 0) begin
                amp_step = 1;
                nstep++;
                amp_up = reversing ? ((nstep < 3) ? 1'b1 : nstep[0]) : 1'b1;
            end
        end else begin
            k = 0; nstep = 0;
        end
        if (rst_n && !bias_en) bias_low++;
        if (inj_en && (bank_en || amp_en)) inj_and_bank++;
        if (rst_n && relock) n_relock++;
    end

    // Cycles until sig is high (at most limit), sampled 2 ns after each edge.
    `define WAIT_FOR(sig, limit, n) \
        n = 0; \
        while (sig !== 1'b1 && n < limit) begin @(posedge clk); #2; n++; end

    initial begin
        int n;
        rst_n = 1'b0;   // an x -> 0 event at time 0: the asynchronous reset
        #2;
        check(bias_en && !amp_en && !bank_en && !inj_en && !band_fail, "reset: bias_en 1, others 0");
        repeat (2) @(posedge clk);
        #2 rst_n = 1;
        `WAIT_FOR(amp_en, 1000, n)
        check(amp_en && n == BIAS_WAIT, $sformatf("BIAS lasts %0d cycles (expected %0d)", n, BIAS_WAIT));
        `WAIT_FOR(bank_en, 1000, n)
        check(bank_en && !amp_en && n < AMP_MAX / 2,
              $sformatf("AMP ends on %0d reversals after %0d cycles", AMP_REV, n));
        repeat (7) @(posedge clk);
        check(bank_en && !inj_en, "BAND: bank_en high, inj_en low, waiting for the search");
        #1 bank_done = 1;
        @(posedge clk); #2;
        check(!bank_en && !inj_en, "done: WAIT_INJ, bank_en low");
        bank_done = 0;
        `WAIT_FOR(inj_en, 1000, n)
        check(inj_en && n == INJ_WAIT,
              $sformatf("inj_en rises %0d cycles after WAIT_INJ was entered (expected %0d)", n, INJ_WAIT));
        repeat (50) @(posedge clk);
        #2 check(inj_en && !band_fail, "INJ holds");

        // Restart with amplitude loop that never reverses: AMP ends on AMP_MAX; then FAIL.
        reversing = 0;
        #1 restart = 1;
        @(posedge clk); #2 restart = 0;
        check(clear && !inj_en && !amp_en, "restart: clear pulse, back to BIAS");
        @(posedge clk); #2 check(!clear, "clear lasts one cycle");
        `WAIT_FOR(amp_en, 1000, n)
        `WAIT_FOR(bank_en, 1000, n)
        check(bank_en && n == AMP_MAX, $sformatf("AMP ends on AMP_MAX after %0d cycles (expected %0d)", n, AMP_MAX));
        #1 bank_fail = 1;
        @(posedge clk); #2;
        check(band_fail && !inj_en && !bank_en, "bank_fail: FAIL, band_fail high, injection gated");
        bank_fail = 0;
        repeat (100) @(posedge clk);
        #2 check(band_fail && !inj_en, "FAIL holds, injection stays gated");
        #1 lor_trip = 1;
        repeat (3) @(posedge clk); #2;
        check(band_fail && state == 3'd5, "lor_trip in FAIL: stays FAIL");
        lor_trip = 0;

        // Loss of reference from INJ: inj_en falls on the edge where lor_trip is seen.
        reversing = 1;
        #1 restart = 1;
        @(posedge clk); #2 restart = 0;
        `WAIT_FOR(bank_en, 2000, n)
        #1 bank_done = 1;
        @(posedge clk); #2 bank_done = 0;
        `WAIT_FOR(inj_en, 1000, n)
        repeat (5) @(posedge clk);
        #1 lor_trip = 1;
        @(posedge clk); #2;
        check(!inj_en && state == 3'd6, "lor_trip in INJ: LOR and inj_en low on the same edge");
        lor_trip = 0;
        repeat (50) @(posedge clk); #2;
        check(!inj_en && !amp_en && !bank_en && state == 3'd6, "LOR holds with lor_trip gone, everything off");
        // Restart: lor_trip still high in the clear cycle is ignored.
        #1 restart = 1; lor_trip = 1;
        @(posedge clk); #2 restart = 0;
        check(clear && state == 3'd0, "restart from LOR: BIAS, clear pulse");
        @(posedge clk); #1 lor_trip = 0;
        #1 check(state == 3'd0, "lor_trip in the clear cycle ignored");
        // Loss of reference from BAND.
        `WAIT_FOR(bank_en, 2000, n)
        #1 lor_trip = 1;
        @(posedge clk); #2;
        check(!bank_en && state == 3'd6, "lor_trip in BAND: LOR, bank_en low");
        lor_trip = 0;
        // Amplitude override: AMP ends at once.
        #1 restart = 1; amp_skip = 1;
        @(posedge clk); #2 restart = 0;
        `WAIT_FOR(amp_en, 1000, n)
        @(posedge clk); #2;
        check(bank_en && !amp_en, "amp_skip: AMP lasts one cycle");
        amp_skip = 0;
        // Relock.
        check(n_relock == 0 && !walk, "no relock pulse and no walk so far");
        `WAIT_FOR(bank_en, 2000, n)
        #1 bank_done = 1;
        @(posedge clk); #2 bank_done = 0;
        `WAIT_FOR(inj_en, 1000, n)
        repeat (5) @(posedge clk);
        #1 lol = 1;
        repeat (RELOCK_WAIT - 1) @(posedge clk);
        #2 check(inj_en && state == 3'd4 && n_relock == 0, "lol for RELOCK_WAIT - 1 cycles: still INJ");
        #1 lol = 0;
        repeat (10) @(posedge clk);
        #2 check(inj_en && n_relock == 0, "lol shorter than the wait: no relock");
        #1 lol = 1;
        n = 0;
        while (state != 3'd2 && n < 50) begin @(posedge clk); #2; n++; end
        check(state == 3'd2 && bank_en && walk && !inj_en && n == RELOCK_WAIT,
              $sformatf("lol held: BAND with walk after %0d cycles (%0d), injection gated", n, RELOCK_WAIT));
        @(posedge clk); #2;
        check(n_relock == 1, $sformatf("one relock pulse (%0d)", n_relock));
        repeat (20) @(posedge clk);
        #1 bank_done = 1; lol = 1;          // lol held in the search (lock_det clears it at inj_en)
        @(posedge clk); #2 bank_done = 0;
        check(!walk && state == 3'd3, "search done: WAIT_INJ, walk low");
        #1 lol = 0;
        `WAIT_FOR(inj_en, 1000, n)
        check(inj_en && n == INJ_WAIT, $sformatf("injection again %0d cycles later (%0d)", n, INJ_WAIT));
        // relock_en low: lol holds in INJ.
        #1 relock_en = 0; lol = 1;
        repeat (50) @(posedge clk);
        #2 check(inj_en && state == 3'd4 && n_relock == 1, "relock_en low: lol held 50 cycles, still INJ");
        // lol, then lor_trip within the wait: LOR, no relock.
        #1 lol = 0; relock_en = 1;
        @(posedge clk);
        #1 lol = 1;
        repeat (3) @(posedge clk);
        #1 lor_trip = 1;
        @(posedge clk); #2;
        check(state == 3'd6 && !inj_en, "lor_trip 3 cycles after lol: LOR");
        repeat (20) @(posedge clk); #2;
        check(state == 3'd6 && n_relock == 1 && !bank_en, "LOR holds: no relock");
        #1 lor_trip = 0; lol = 0;
        check(bias_low == 0, "bias_en high throughout");
        check(inj_and_bank == 0, "inj_en never together with bank_en or amp_en");
        finish_bench("tb_seq");
    end
endmodule
