`timescale 1ns/1ps
// dlf_bank: digital loop filter of the bank (band search over the 5-bit cap_bank code).
//
// Decisions come from the bang-bang phase-frequency detector, retimed on clk_ctl:
//   early = the oscillator's divided clock arrived first: the oscillator is fast, so the code
//           must go UP (more capacitance, lower frequency);
//   late  = the oscillator is slow: the code must go DOWN.
// The frequency falls monotonically with the code, so the search looks for c = the highest
// code that is still "early"; the reference then lies between f(c) and f(c+1), one bank step.
//
// Search (while en is high and inj_en is low):
//   1. successive approximation, MSB first: for bit b = 4..0 try code = c | (1 << b); after
//      SETTLE ignored samples, N samples are voted (early count > late count = "early"); an
//      "early" vote keeps the bit, otherwise it is cleared.  A tie counts as "late".
//   2. neighbour check: vote at c (must be "early") and at c+1 (must be "late").  A wrong
//      vote of step 1 is corrected by walking one code at a time, re-voting each.
//   3. failure: the check ends at code 0 still "late" (the reference is above the bank) or at
//      code 31 still "early" (the reference is below the bank): fail rises, the code is left
//      at that end of the bank.  Otherwise done rises and the code stays at c.
// Relock (walk high while en rises, the sequencer's relock after a loss of lock): the search
// starts at the present code with step 2, the neighbour check, and walks from there; a loop
// that lost lock to a slow drift of its free-running frequency is at most a step or two off.
// done and fail hold until en falls; en low returns the filter to idle with the code held
// (the override's too).
// The vote's length: a bang-bang detector decides which divided edge comes first, which is
// the sign of their phase, and gives the sign of a frequency offset df only over a slip of
// that phase, one comparison cycle every f/df comparison cycles: over a shorter vote its
// decisions are those of the starting phase (the model's detector gives 100 clk cycles of
// the wrong sign at 12 MHz).  A vote of N clk cycles (2N comparison cycles) so resolves
// offsets above about f/(2N): N = 256 (iresclk_ctrl's default) resolves 14 MHz, 0.4 of the
// bank step of some 35 MHz, and a search takes about 2600 clk cycles (24 us).  Below that
// resolution a vote can go either way, and the search may end one code beyond the bracket
// (within 1.4 bank steps of the reference, inside the lock range of the iresclk
// specification's bank: a step is at most half the lock range).  In the model's plant with
// N = 8 (the earlier default) 29 of 32 searches ended two or more codes off, with N = 64 3 of
// 32, with N = 128 none of 64 (an emulation of this search on the model's plant).
// A vote's result is applied (code step or state change) on the first cycle with ok high
// (lor_det's ref_fresh: a level change of ref_tick just out of the synchroniser) from the 3rd
// edge after its last sample on, that is on a level change that came after the clk edge of
// that sample (the synchroniser takes 3 edges from a level change to ref_fresh): the
// reference is known to have run past every sample of the vote before its result moves the
// code, 3 or 4 cycles after the vote while it runs.  Never while freeze is high (loss of
// reference): the filter then holds its state, its code and a vote waiting to be applied,
// which lor then keeps from ever being applied, and neither done nor fail rises.
//
// Override (ovr high, from the register block): while en is high (the sequencer's band
// search) the code follows ovr_code and done rises at once (the sequencer skips the search).
//
// THE CODE MOVES ONLY WHILE en IS HIGH AND inj_en IS LOW: every code update, the override's
// too, is gated by both, so the code that band search (or the override) left when en fell is
// the one held through the wait for injection (WAIT_INJ), the edge on which inj_en rises and
// injection itself, and in FAIL and LOR (checked by the logic's own bench: the code is
// unchanged from WAIT_INJ entry to the end of injection).
module dlf_bank #(
    parameter int N          = 8,    // decisions voted per trial code
    parameter int SETTLE     = 4,    // samples ignored after each code change
    parameter int RESET_CODE = 16    // code at reset: mid-bank, starts the oscillator
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,        // band search enable (sequencer state BAND)
    input  logic       inj_en,    // injection on: the code is frozen
    input  logic       freeze,    // loss of reference: state and code held
    input  logic       ok,        // a vote may be applied in this cycle
    input  logic       ovr,       // override: the code follows ovr_code
    input  logic [4:0] ovr_code,
    input  logic       walk,      // start from the present code: the neighbour check only
    input  logic       early,
    input  logic       late,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);
    typedef enum logic [2:0] {S_IDLE, S_SAR, S_CHK_LO, S_CHK_HI, S_DONE, S_FAIL} state_t;
    state_t state;

    localparam int VW = $clog2(N + SETTLE + 1) + 1;
    logic [VW-1:0] nsamp;       // samples taken at the present trial code (stops at SETTLE + N)
    logic [VW-1:0] n_early;     // votes "early" among them
    logic [VW-1:0] n_late;      // votes "late" among them
    logic [2:0]    bitpos;      // SAR bit under trial
    logic          full;        // all N samples of the vote are in
    logic [1:0]    age;         // edges since the vote's last sample, less one (saturates at 2)
    logic          vote_end;    // the vote is applied in this cycle
    logic          vote_early;

    assign full       = (nsamp == VW'(SETTLE + N));
    assign vote_end   = full && (age == 2'd2) && ok;   // the 3rd edge after the last sample on
    assign vote_early = (n_early > n_late);

    // Next SAR code: keep or clear the bit under trial, then set the next lower bit.
    logic [4:0] sar_next;
    always_comb begin
        sar_next = code;
        if (!vote_early) sar_next[bitpos] = 1'b0;
        if (bitpos != 3'd0) sar_next[bitpos - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= S_IDLE;
            code    <= 5'(RESET_CODE);
            nsamp   <= '0;
            n_early <= '0;
            n_late  <= '0;
            age     <= 2'd0;
            bitpos  <= 3'd4;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else if (freeze) begin
            // Loss of reference: everything held.
        end else if (!en) begin
            state   <= S_IDLE;
            nsamp   <= '0;
            n_early <= '0;
            n_late  <= '0;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else if (!inj_en) begin
            if (ovr) begin
                code  <= ovr_code;
                state <= S_DONE;
            end
            // Voting: count N samples after the settling ones, then wait for the confirming
            // level change (age, ok).
            if (state == S_SAR || state == S_CHK_LO || state == S_CHK_HI) begin
                if (vote_end) begin
                    nsamp   <= '0;
                    n_early <= '0;
                    n_late  <= '0;
                    age     <= 2'd0;
                end else if (!full) begin
                    nsamp <= nsamp + VW'(1);
                    age   <= 2'd0;
                    if (nsamp >= VW'(SETTLE)) begin
                        n_early <= n_early + VW'(early & ~late);
                        n_late  <= n_late  + VW'(late & ~early);
                    end
                end else if (age != 2'd2) begin
                    age <= age + 2'd1;
                end
            end
            if (!ovr) case (state)
                S_IDLE: begin
                    if (walk) begin
                        state <= S_CHK_LO;            // the present code, then its neighbours
                    end else begin
                        state <= S_SAR;
                        code  <= 5'b10000;
                    end
                    bitpos  <= 3'd4;
                    nsamp   <= '0;
                    n_early <= '0;
                    n_late  <= '0;
                end
                S_SAR: if (vote_end) begin
                    code <= sar_next;
                    if (bitpos == 3'd0) state  <= S_CHK_LO;
                    else                bitpos <= bitpos - 3'd1;
                end
                S_CHK_LO: if (vote_end) begin
                    if (vote_early) begin
                        if (code == 5'd31) begin
                            state <= S_FAIL;          // still early at the top code
                        end else begin
                            state <= S_CHK_HI;
                            code  <= code + 5'd1;
                        end
                    end else if (code == 5'd0) begin
                        state <= S_FAIL;              // still late at code 0
                    end else begin
                        code <= code - 5'd1;          // walk down, check again
                    end
                end
                S_CHK_HI: if (vote_end) begin
                    if (vote_early) begin
                        if (code == 5'd31) begin
                            state <= S_FAIL;
                        end else begin
                            code <= code + 5'd1;      // walk up, check again
                        end
                    end else begin
                        state <= S_DONE;
                        code  <= code - 5'd1;         // back to the last early code
                    end
                end
                S_DONE: done <= 1'b1;
                S_FAIL: fail <= 1'b1;
                default: state <= S_IDLE;
            endcase
            else done <= (state == S_DONE);
        end
    end
endmodule
