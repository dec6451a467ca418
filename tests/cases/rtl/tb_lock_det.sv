`timescale 1ns/1ps
// Bench of lock_det (PH_SETTLE = 4, WIN = 8, LOL_HOLD = 4, LOCK_AT = 11), the phase sampler's
// code and ref_ev driven directly after each edge.
// Checks: lock exactly on the 11th sample with inj_en high (code constant, level changes
// every 2 cycles); none with inj_en low; the code moving (jumps too) during the pull-in, then
// holding: lock on the 11th; a dither of one state: lock, held; a travel of 2 states before
// lock: no lock, lol after LOL_HOLD samples; a slow drift after lock (a step every 20
// samples, 10 states in all): lock held; a lone sample 2 states off (a glitch) before and
// after lock: lock held; the same code 2 states off twice (a confirmed jump) after lock: lol
// 4 samples later, lock low; a beat after lock (+1 every other sample): lol on the 4th
// sample of the beat seen; lol holds until clear, or until inj_en rises again (a relock);
// inj_en falling after lock raises lol, before lock not.  Frequency check (ref_ev, a level
// change of ref_tick, every 2 cycles when locked): no lock without level changes; a change
// sampled one cycle early or late (intervals 1 and 3) keeps lock; intervals of 4 (the
// incoming clock half the oscillator) give no lock, of 3 at most a short lock and then lol;
// an irregular first interval costs only the next two changes; after lock, one interval in
// four of 3 raises lol once the drift reaches 2; changes that stop raise lol.
module tb_lock_det;
    `include "tb_check.svh"
    logic rst_n;
    logic clk = 0, clear = 0, inj_en = 0, ref_ev = 0;
    int ph = 0;                       // the divide-by-2 state that osc_ph carries (any integer)
    logic [1:0] osc_ph;
    function automatic logic [1:0] gray(input int k);
        int m;
        m = ((k % 4) + 4) % 4;
        return (m == 0) ? 2'b00 : (m == 1) ? 2'b01 : (m == 2) ? 2'b11 : 2'b10;
    endfunction
    assign osc_ph = gray(ph);
    // ref_ev pattern: a pulse every `period` cycles; `pattern` > 0 takes intervals from the
    // list below instead; ev_on = 0 stops the pulses.
    int ev_period = 2, ev_k = 0, ev_next = 0, ev_mode = 0, ev_idx = 0;
    bit ev_on = 1;
    int pat_dither[4] = '{1, 3, 2, 2};
    int pat_drift[4]  = '{2, 2, 2, 3};
    always @(posedge clk) begin
        #0.5;
        ev_k++;
        ref_ev = 0;
        if (ev_on && ev_k >= ev_next) begin
            int iv;
            ref_ev = 1;
            case (ev_mode)
                1: iv = pat_dither[ev_idx % 4];
                2: iv = pat_drift[ev_idx % 4];
                default: iv = ev_period;
            endcase
            ev_idx++;
            ev_next = ev_k + iv;
        end
    end
    logic lock, lol;

    lock_det #(.PH_SETTLE(4), .WIN(8), .LOL_HOLD(4), .LOCK_AT(11)) dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .inj_en(inj_en), .osc_ph(osc_ph),
        .ref_ev(ref_ev), .lock(lock), .lol(lol));

    always #4.571 clk = ~clk;

    // n samples, each set 1 ns after an edge.
    `define S(n) repeat (n) begin @(posedge clk); #1; end
    `define CLEAR clear = 1; @(posedge clk); #1 clear = 0;
    `define OFF inj_en = 0; `S(2) `CLEAR

    initial rst_n = 1'b0;   // an x -> 0 event at time 0: the asynchronous reset
    initial begin
        int n, k;
        repeat (2) @(posedge clk);
        #1 rst_n = 1;
        check(!lock && !lol, "reset: no lock, no lol");

        `S(30)
        check(!lock, "inj_en low: no lock");

        inj_en = 1;
        n = 0;
        while (!lock && n < 40) begin `S(1) n++; end
        check(lock && n == 11, $sformatf("constant code: lock after %0d samples (expected 11)", n));
        `S(100)
        check(lock && !lol, "constant code: lock held 100 samples");

        // A slow drift after lock: a step of +1 every 20 samples, 10 states in all.
        for (k = 0; k < 10; k++) begin ph++; `S(20) end
        check(lock && !lol, "a drift of 10 states, a step every 20 samples, after lock: lock held");
        // The same drift with a dither of one state on top.
        for (k = 0; k < 200; k++) begin
            ph = ph + ((k % 20 == 19) ? 1 : 0);
            ph = ph + ((k % 2 == 0) ? 1 : -1);
            `S(1)
        end
        check(lock && !lol, "a dither of one state on a drift of 10 states: lock held");
        // A glitch: one sample 2 states off, then back.
        ph += 2; `S(1) ph -= 2; `S(12)
        check(lock && !lol, "one sample 2 states off after lock: lock held");
        // A glitch that comes back one state off (a dither and a glitch).
        ph += 2; `S(1) ph -= 1; `S(12)
        check(lock && !lol, "one sample 2 states off, back one state from it: lock held");
        // A confirmed jump: the code 2 states off on two samples.
        ph += 2;
        n = 0;
        while (!lol && n < 20) begin `S(1) n++; end
        check(lol && !lock && n == 5, $sformatf("the code 2 states off from then on: lol after %0d samples (5: confirmed on the 2nd, held 4)", n));
        `S(40)
        check(lol && !lock, "lol holds, lock low, with the code holding");
        `CLEAR
        check(!lol && !lock, "clear releases lol");
        `S(15)
        check(lock && !lol, "locks again after clear");

        // A beat after lock: +1 every other sample.
        n = 0;
        for (k = 1; k <= 20 && !lol; k++) begin
            if (k % 2 == 0) ph++;
            `S(1)
            n = k;
        end
        check(lol && !lock && n == 7, $sformatf("a beat after lock, +1 every other sample: lol on its sample %0d (7: travel 2 on sample 4, held 4)", n));
        // A relock: injection gated and enabled again clears lol and starts afresh.
        inj_en = 0; `S(3)
        check(lol && !lock, "injection gated after lol: lol held");
        inj_en = 1; `S(1)
        check(!lol && !lock, "injection enabled again: lol falls (a fresh start)");
        n = 1;
        while (!lock && n < 40) begin `S(1) n++; end
        check(lock && !lol && n == 11, $sformatf("after the relock: lock on sample %0d (11)", n));

        inj_en = 0; `S(1)
        check(lol && !lock, "inj_en falling after lock raises lol");
        `CLEAR
        inj_en = 1; `S(4) inj_en = 0; `S(4)
        check(!lol && !lock, "inj_en falling before lock: no lol");
        `CLEAR

        // The pull-in: the code moving (jumps of 2 too) up to the 4th sample, then holding.
        inj_en = 1;
        ph = 0; `S(1)
        ph = 2; `S(1)
        ph = 3; `S(1)
        ph = 1; `S(1)
        n = 4;
        while (!lock && !lol && n < 40) begin `S(1) n++; end
        check(lock && !lol && n == 11,
              $sformatf("code moving (two jumps of 2) up to the 4th sample, then holding: lock after %0d samples (11)", n));
        // A dither of one state from sample 5.
        `OFF
        inj_en = 1;
        ph = 2; `S(4)
        n = 4;
        while (!lock && !lol && n < 40) begin ph = (ph == 2) ? 3 : 2; `S(1) n++; end
        check(lock && !lol && n == 11, $sformatf("code dithering 2, 3 from sample 5: lock after %0d samples (11)", n));
        repeat (200) begin ph = (ph == 2) ? 3 : 2; `S(1) end
        check(lock && !lol, "code dithering 2, 3 for 200 samples after lock: lock held, no lol");
        // A glitch before lock: the flag waits for the quiet samples, it is no beat.
        `OFF
        inj_en = 1;
        ph = 0; `S(6)
        ph = 2; `S(1)
        ph = 0;
        n = 7;
        while (!lock && !lol && n < 40) begin `S(1) n++; end
        check(lock && !lol && n == 14, $sformatf("a glitch on sample 7: lock on sample %0d (14: 7 quiet samples after it)", n));
        // Travel of +2 before lock: no lock, lol once the beat has held 4 samples.
        `OFF
        inj_en = 1;
        ph = 0; `S(5)
        ph = 1; `S(2)
        check(!lol && !lock, "a step of +1 (sample 6): no lol");
        ph = 2; `S(3)
        check(!lol && !lock, "a second step of +1 (sample 8), a travel of 2 states: held 3 samples, no lol yet");
        `S(1)
        check(lol && !lock, "the travel of 2 held 4 samples: lol");
        n = 0;
        repeat (40) begin `S(1) if (lock) n++; end
        check(lol && n == 0, "after the travel: lol holds, no lock with the code holding");
        // -1 then back and +1: net +1 in the window, no beat.
        `OFF
        inj_en = 1;
        ph = 0; `S(4)
        ph = -1; `S(1)
        ph = 0; `S(1)
        ph = 1;
        n = 6;
        while (!lock && !lol && n < 40) begin `S(1) n++; end
        check(lock && !lol && n == 11, $sformatf("-1, back, +1 (net +1): lock on sample %0d (11)", n));
        // A beat's code before lock: +1 every other sample from inj_en on: lol, no lock.
        `OFF
        inj_en = 1;
        ph = 0;
        n = 0;
        for (k = 1; k <= 40; k++) begin
            ph = (k - 1) / 2;
            `S(1)
            if (lock) n++;
            if (k == 9) check(!lol, "a beat, a step every other sample: no lol up to sample 9");
            if (k == 10) check(lol, "a beat: lol on sample 10 (travel 2 on sample 7, held 4)");
        end
        check(n == 0 && lol, "a beat: no lock in 40 samples");
        // A slow beat before lock: +2 states every 6 samples (a jump confirmed, 2 % beyond the
        // lock edge): no lock.
        `OFF
        inj_en = 1;
        ph = 0;
        n = 0;
        for (k = 1; k <= 40; k++) begin
            ph = 2 * (k / 6);
            `S(1)
            if (lock) n++;
        end
        check(n == 0 && lol, $sformatf("a slow beat, a jump of 2 every 6 samples: no lock (%0d samples high), lol", n));

        // Frequency check.
        `OFF
        ph = 0;
        ev_on = 0;
        inj_en = 1;
        `S(40)
        check(!lock && !lol, "constant code, no level changes of ref_tick: no lock");
        `OFF
        ev_on = 1; ev_mode = 1;
        inj_en = 1;
        n = 0;
        while (!lock && n < 40) begin `S(1) n++; end
        `S(200)
        check(lock && !lol && n == 11, $sformatf("intervals 1, 3, 2, 2 (a change on a clk edge): lock after %0d samples, held 200", n));
        `OFF
        ev_mode = 0; ev_period = 4;
        inj_en = 1;
        n = 0;
        repeat (100) begin `S(1) if (lock) n++; end
        check(n == 0 && !lol, $sformatf("intervals of 4: no lock (%0d samples with lock high)", n));
        `OFF
        ev_period = 3;
        inj_en = 1;
        n = 0;
        repeat (100) begin `S(1) if (lock) n++; end
        check(n <= 3 && lol && !lock,
              $sformatf("intervals of 3: lock for %0d samples at most 3, then lol", n));
        `OFF
        // One interval of 5 at the start (a chain that starts irregularly), then 2: lock
        // on sample 11 all the same.
        ev_period = 5; ev_next = ev_k + 1;
        inj_en = 1;
        `S(2)
        ev_period = 2;
        n = 0;
        while (!lock && n < 40) begin `S(1) n++; end
        check(lock && !lol && n + 2 == 11, $sformatf("an irregular first interval: lock %0d samples after inj_en (11)", n + 2));
        `OFF
        ev_period = 2; ev_next = ev_k + 2;
        inj_en = 1;
        `S(14)
        check(lock, "intervals of 2: lock");
        ev_mode = 2; ev_idx = 0;
        n = 0;
        while (!lol && n < 100) begin `S(1) n++; end
        check(lol && !lock && n >= 14 && n <= 24,
              $sformatf("after lock, a drift of 1 cycle every 9: lol after %0d samples (14 to 24)", n));
        `OFF
        ev_mode = 0;
        inj_en = 1;
        `S(14)
        check(lock, "lock again");
        ev_on = 0;
        n = 0;
        while (!lol && n < 20) begin `S(1) n++; end
        check(lol && !lock && n <= 5, $sformatf("level changes stop after lock: lol after %0d samples", n));
        ev_on = 1;
        finish_bench("tb_lock_det");
    end
endmodule
