`timescale 1ns/1ps
// Bench of lock_det (LOCK_WIN = 8, LOL_HOLD = 4), decisions driven directly after each edge.
// Checks: lock exactly on the 8th equal sample with inj_en high; no lock with inj_en low or
// with decisions that change; a lone opposite sample (and a run of 3) keeps lock; 4 opposite
// samples raise lol, which is sticky and keeps lock low; clear releases it; inj_en falling
// after lock raises lol; no lol when inj_en falls before lock.
module tb_lock_det;
    `include "tb_check.svh"
    logic rst_n;
    logic clk = 0, clear = 0, inj_en = 0, early = 0, late = 1;
    logic lock, lol;

    lock_det #(.LOCK_WIN(8), .LOL_HOLD(4)) dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .inj_en(inj_en), .early(early), .late(late),
        .lock(lock), .lol(lol));

    always #4.571 clk = ~clk;

    // n samples of decision e (1 = early), each set 1 ns after an edge.
    `define DEC(e, n) repeat (n) begin early = e; late = !(e); @(posedge clk); #1; end
    `define CLEAR clear = 1; @(posedge clk); #1 clear = 0;

    initial rst_n = 1'b0;   // an x -> 0 event at time 0: the asynchronous reset
    initial begin
        int n;
        repeat (2) @(posedge clk);
        #1 rst_n = 1;
        check(!lock && !lol, "reset: no lock, no lol");

        `DEC(1, 30)
        check(!lock, "inj_en low: no lock");

        inj_en = 1;
        n = 0;
        while (!lock && n < 40) begin `DEC(1, 1) n++; end
        check(lock && n == 8, $sformatf("constant decision: lock after %0d samples (expected 8)", n));

        `DEC(0, 1) `DEC(1, 5)
        check(lock && !lol, "a lone opposite sample keeps lock");
        `DEC(0, 3) `DEC(1, 5)
        check(lock && !lol, "3 opposite samples keep lock");
        // Both or neither high: no change of decision.
        early = 1; late = 1; @(posedge clk); #1;
        early = 0; late = 0; @(posedge clk); #1;
        `DEC(1, 2)
        check(lock && !lol, "early and late both high or both low: no change");

        n = 0;
        while (!lol && n < 20) begin `DEC(0, 1) n++; end
        check(lol && !lock && n == 4, $sformatf("lasting change: lol after %0d opposite samples (expected 4), lock low", n));
        `DEC(0, 40)
        check(lol && !lock, "lol sticky, lock stays low, with a new constant decision");
        `CLEAR
        check(!lol && !lock, "clear releases lol");
        `DEC(0, 9)
        check(lock && !lol, "locks again after clear");

        inj_en = 0; @(posedge clk); #1;
        check(lol && !lock, "inj_en falling after lock raises lol");
        `CLEAR
        inj_en = 1; `DEC(1, 4) inj_en = 0; `DEC(1, 4)
        check(!lol && !lock, "inj_en falling before lock: no lol");

        // Decisions that keep changing: never lock.
        inj_en = 1;
        n = 0;
        repeat (20) begin `DEC(1, 3) `DEC(0, 4) if (lock) n++; end
        check(n == 0, "decision changing every 3 to 4 samples: no lock");
        finish_bench("tb_lock_det");
    end
endmodule
