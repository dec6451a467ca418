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
//   3. the nearer code: the search ends on the code whose frequency lies nearest the
//      reference, of the two that bracket it.  The phase sampler's code (osc_ph) gives the
//      oscillator's phase against the incoming clock in half oscillator cycles (rtl/
//      lock_det.sv); with injection gated it travels 128 df / F states a sample (one sample a
//      clk cycle, 64 oscillator cycles: 0.0183 states a sample for each MHz of the offset df
//      at 7.0 GHz), up a state at a time for a fast oscillator, down for a slow one.  At a
//      code, after SETTLE ignored samples, the signed steps of M samples are summed: the
//      travel, whose sign says fast or slow and whose size the offset.  From c+1 (where the
//      check ends) the step walks down from a slow code and up from a fast one until two
//      neighbouring codes read fast and slow; of these it ends on the one with the smaller
//      travel (a tie: the fast one).  Mostly that is c+1 then c; a neighbour check whose
//      votes went wrong (below) ends a code off the bracket, and the walk then takes a code
//      more.  M = 64 sums 1.17 states a MHz, so two offsets 2 MHz or more apart are told
//      apart (each count's quantisation and a sample on a latch transition move it by a
//      state).  Within a bank step (some 40 MHz at most) of the reference a sample moves 0
//      or 1 state; a step of 2 states, whose direction is unknown (a sample read on the far
//      side of a transition, or an offset above some 55 MHz, beyond the bracket's codes),
//      counts 0, which leaves the travel's sign right up to 109 MHz.  After 4 codes with no
//      bracket (a sampler that reads no travel) the search ends on the votes' c.
//   4. failure: the check ends at code 0 still "late" (the reference is above the bank) or at
//      code 31 still "early" (the reference is below the bank): fail rises, the code is left
//      at that end of the bank.  Otherwise done rises and the code stays at the nearer code.
// Why the nearer code: the lock rows start injection from a code one step off the code band
// search ends on.  Ending on c always (the code above the reference) puts the reference
// anywhere up to a whole step below it, and a preset one step higher in frequency (code
// c - 1) up to two steps above the reference, beyond the injection lock range at the slow
// corner; the nearer code is within half a step, and a preset either way within 1.5 steps.
// Relock (walk high while en rises, the sequencer's relock after a loss of lock): the search
// starts at the present code with step 2, the neighbour check, and walks from there (then
// step 3); a loop
// that lost lock to a slow drift of its free-running frequency is at most a step or two off.
// done and fail hold until en falls; en low returns the filter to idle with the code held
// (the override's too).
// The vote's length: a bang-bang detector decides which divided edge comes first, which is
// the sign of their phase, and gives the sign of a frequency offset df only over a slip of
// that phase, one comparison cycle every f/df comparison cycles: over a shorter vote its
// decisions are those of the starting phase (the model's detector gives 100 clk cycles of
// the wrong sign at 12 MHz).  A vote of N clk cycles (2N comparison cycles) so resolves
// offsets above about f/(2N): N = 256 (iresclk_ctrl's default) resolves 14 MHz, 0.4 of the
// bank step of some 35 MHz, and a search takes about 2750 clk cycles (25 us; step 3 some
// 140 of them, 71 for each code more that its walk takes).  Below that resolution a vote
// can go either way, and on the model's plant a vote at 24.5 MHz, 1.8 beats of the detector
// in its 512 comparison cycles, went wrong too (the logic bench's placed reference 5 MHz
// below a code); the neighbour check then ends a code off the bracket, and step 3's walk,
// on the sign of the travel, finds the bracket again.  In the model's plant with
// N = 8 (the earlier default) 29 of 32 searches ended two or more codes off, with N = 64 3 of
// 32, with N = 128 none of 64 (an emulation of this search on the model's plant).
// A vote's result (and step 3's travel) is applied (code step or state change) on the first
// cycle with ok high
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
    parameter int M          = 64,   // phase-sampler samples summed at each code of step 3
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
    input  logic [1:0] osc_ph,    // the phase sampler's Gray code, through the input register
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);
    typedef enum logic [2:0] {S_IDLE, S_SAR, S_CHK_LO, S_CHK_HI, S_TRV, S_DONE, S_FAIL} state_t;
    state_t state;

    localparam int NS = (N > M) ? N : M;
    localparam int VW = $clog2(NS + SETTLE + 1) + 1;
    localparam int TW = $clog2(M + 1) + 1;       // signed sum of M steps of -1..1
    logic [VW-1:0] nsamp;       // samples taken at the present trial code (stops at SETTLE + N,
                                // or SETTLE + M in step 3)
    logic [VW-1:0] n_early;     // votes "early" among them
    logic [VW-1:0] n_late;      // votes "late" among them
    logic [2:0]    bitpos;      // SAR bit under trial
    logic          travel;      // step 3: the samples are the phase sampler's, not votes
    logic          full;        // all N samples of the vote (M of the travel) are in
    logic [1:0]    age;         // edges since the vote's last sample, less one (saturates at 2)
    logic          vote_end;    // the vote is applied in this cycle
    logic          vote_early;

    // Step 3: the phase sampler's travel.
    logic [1:0]           ph_prev;   // the divide-by-2 state of the last sample
    logic [1:0]           ph_k, dk;
    logic signed [TW-1:0] trv;       // signed steps summed at the present code
    logic [TW-1:0]        trv_abs;   // |trv|
    logic [TW-1:0]        prev_abs;  // |travel| at the code measured before
    logic                 have_prev; // a code has been measured in this step
    logic                 walk_up;   // the codes measured were fast: step 3 walks up
    logic [1:0]           nmeas;     // codes measured in this step, less one (saturates at 3)
    logic [4:0]           c_vote;    // the votes' bracket code c
    logic                 slow_now;  // the present code's travel: the oscillator slow (or 0)
    logic signed [1:0]    st;        // this sample's step, -1..1 (2 states: 0)

    assign travel     = (state == S_TRV);
    assign full       = travel ? (nsamp == VW'(SETTLE + M)) : (nsamp == VW'(SETTLE + N));
    assign vote_end   = full && (age == 2'd2) && ok;   // the 3rd edge after the last sample on
    assign vote_early = (n_early > n_late);

    // Gray code to the divide-by-2 state 0..3 (00, 01, 11, 10), as lock_det reads it.
    assign ph_k = {osc_ph[1], osc_ph[1] ^ osc_ph[0]};
    assign dk   = ph_k - ph_prev;
    always_comb begin
        case (dk)
            2'd1:    st = 2'sd1;
            2'd3:    st = -2'sd1;
            default: st = 2'sd0;
        endcase
    end
    assign trv_abs  = trv[TW-1] ? TW'(-trv) : TW'(trv);
    assign slow_now = (trv <= 0);

    // Next SAR code: keep or clear the bit under trial, then set the next lower bit.
    logic [4:0] sar_next;
    always_comb begin
        sar_next = code;
        if (!vote_early) sar_next[bitpos] = 1'b0;
        if (bitpos != 3'd0) sar_next[bitpos - 3'd1] = 1'b1;
    end

    // The last sample's state, every edge (so that a step always spans one sample).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ph_prev <= 2'd0;
        else        ph_prev <= ph_k;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= S_IDLE;
            code    <= 5'(RESET_CODE);
            nsamp   <= '0;
            n_early <= '0;
            n_late  <= '0;
            trv     <= '0;
            prev_abs  <= '0;
            have_prev <= 1'b0;
            walk_up   <= 1'b0;
            nmeas     <= 2'd0;
            c_vote    <= 5'd0;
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
            trv     <= '0;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else if (!inj_en) begin
            if (ovr) begin
                code  <= ovr_code;
                state <= S_DONE;
            end
            // Voting (or step 3's travel): count the samples after the settling ones, then
            // wait for the confirming level change (age, ok).
            if (state == S_SAR || state == S_CHK_LO || state == S_CHK_HI || travel) begin
                if (vote_end) begin
                    nsamp   <= '0;
                    n_early <= '0;
                    n_late  <= '0;
                    trv     <= '0;
                    age     <= 2'd0;
                end else if (!full) begin
                    nsamp <= nsamp + VW'(1);
                    age   <= 2'd0;
                    if (nsamp >= VW'(SETTLE)) begin
                        n_early <= n_early + VW'(early & ~late);
                        n_late  <= n_late  + VW'(late & ~early);
                        trv     <= trv + TW'(st);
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
                    trv     <= '0;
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
                        state     <= S_TRV;           // step 3, from c+1 (here)
                        c_vote    <= code - 5'd1;
                        have_prev <= 1'b0;
                        nmeas     <= 2'd0;
                    end
                end
                S_TRV: if (vote_end) begin
                    // The travel at the present code x: fast (> 0) or slow (<= 0).  A fast
                    // code after a slow one above it, or a slow one after a fast one below
                    // it, closes the bracket: the smaller |travel| of the two ends the search
                    // (a tie: the fast code).  Otherwise the walk goes on, down from a slow
                    // code and up from a fast one, to the bank's end; after 4 codes with no
                    // bracket (a sampler that reads no travel), it ends on the votes' c.
                    prev_abs  <= trv_abs;
                    have_prev <= 1'b1;
                    if (nmeas != 2'd3) nmeas <= nmeas + 2'd1;
                    if (have_prev && walk_up && slow_now) begin
                        state <= S_DONE;              // x-1 fast, x slow
                        if (!(trv_abs < prev_abs)) code <= code - 5'd1;
                    end else if (have_prev && !walk_up && !slow_now) begin
                        state <= S_DONE;              // x fast, x+1 slow
                        if (prev_abs < trv_abs) code <= code + 5'd1;
                    end else if (nmeas == 2'd3) begin
                        state <= S_DONE;
                        code  <= c_vote;
                    end else if (slow_now) begin
                        walk_up <= 1'b0;
                        if (code == 5'd0) state <= S_DONE;   // slow at code 0: the nearest
                        else              code  <= code - 5'd1;
                    end else begin
                        walk_up <= 1'b1;
                        if (code == 5'd31) state <= S_DONE;  // fast at code 31: the nearest
                        else               code  <= code + 5'd1;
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
