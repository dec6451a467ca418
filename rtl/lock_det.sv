`timescale 1ns/1ps
// lock_det: lock and loss-of-lock flags from the bang-bang detector's decisions.
//
// With injection on and the bank within one step, the oscillator injection-locks within a few
// comparison cycles; the two divided clocks then keep a constant phase and the bang-bang
// decision (early or late) stays constant.  Here:
//   decision = early when early and not late, late when late and not early; a sample with
//              both or neither high keeps the previous decision (no change).
//   lock     rises when inj_en is high and the decision has been the same over LOCK_WIN
//            consecutive clk_ctl samples (default 8).  The first sample is taken on the edge
//            after inj_en rises, so with a decision that is constant from the start the flag
//            rises 8 clk cycles = 16 comparison cycles after inj_en; a decision that settles
//            s clk cycles after inj_en (caught by the top's input register on edge s) gives
//            the flag at s + 8: within 15 clk cycles = 30 comparison cycles for s <= 7.
//   lol      after lock, the decision changes and holds the new value for LOL_HOLD
//            consecutive samples (default 4), or inj_en falls.  A lone opposite sample, or
//            any run shorter than LOL_HOLD, does not break lock.  lol is sticky: it clears
//            only on clear (the sequencer restarting) or reset, and lock stays low meanwhile.
//
// Limits of this detector: it sees only the sign of the phase error.  A phase-frequency
// detector keeps its sign under a frequency offset too, so an oscillator that is NOT locked
// but runs off frequency (a bank code more than the lock range away) also gives a constant
// decision and raises lock.  The next step is a slow frequency check that counts ref_tick
// against clk_ctl; it is not built yet.  The detector also cannot tell a locked phase from a
// decision that is stuck (a dead detector or a stopped reference); loss of reference belongs
// to lor_det, which comes later.
module lock_det #(
    parameter int LOCK_WIN = 8,   // equal consecutive samples for lock
    parameter int LOL_HOLD = 4    // consecutive opposite samples for loss of lock
) (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,     // sequencer restart: clears lol and lock
    input  logic inj_en,
    input  logic early,
    input  logic late,
    output logic lock,
    output logic lol
);
    localparam int RW = $clog2(LOCK_WIN + 1);
    localparam int HW = $clog2(LOL_HOLD + 1);

    logic          dec;        // present decision: 1 = early
    logic          dec_prev;   // decision of the previous sample
    logic          dec_lock;   // decision held when lock rose
    logic [RW-1:0] run;        // consecutive equal samples (saturates at LOCK_WIN)
    logic [HW-1:0] opp;        // consecutive samples opposite to dec_lock
    logic          have;       // dec_prev is valid (a sample was taken with inj_en high)

    always_comb begin
        if (early && !late)      dec = 1'b1;
        else if (late && !early) dec = 1'b0;
        else                     dec = dec_prev;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_prev <= 1'b0;
            dec_lock <= 1'b0;
            run      <= '0;
            opp      <= '0;
            have     <= 1'b0;
            lock     <= 1'b0;
            lol      <= 1'b0;
        end else if (clear) begin
            run   <= '0;
            opp   <= '0;
            have  <= 1'b0;
            lock  <= 1'b0;
            lol   <= 1'b0;
        end else begin
            dec_prev <= dec;
            if (!inj_en) begin
                run  <= '0;
                opp  <= '0;
                have <= 1'b0;
                lock <= 1'b0;
                if (lock) lol <= 1'b1;                      // injection fell after lock
            end else if (lol) begin
                lock <= 1'b0;                                // sticky until clear
            end else if (!lock) begin
                if (have && dec == dec_prev) begin
                    if (run != RW'(LOCK_WIN)) run <= run + RW'(1);
                    if (run + RW'(1) >= RW'(LOCK_WIN)) begin
                        lock     <= 1'b1;
                        dec_lock <= dec;
                    end
                end else begin
                    run <= RW'(1);
                    if (LOCK_WIN <= 1) begin
                        lock     <= 1'b1;
                        dec_lock <= dec;
                    end
                end
                have <= 1'b1;
                opp  <= '0;
            end else begin
                // Locked: watch for a lasting change of the decision.
                if (dec != dec_lock) begin
                    if (opp + HW'(1) >= HW'(LOL_HOLD)) begin
                        lol  <= 1'b1;
                        lock <= 1'b0;
                    end
                    opp <= opp + HW'(1);
                end else begin
                    opp <= '0;
                end
            end
        end
    end
endmodule
