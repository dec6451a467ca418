`timescale 1ns/1ps
// seq: start-up sequencer of iresclk (clock clk_ctl, 109.375 MHz, from the oscillator's chain).
//
// States and what each drives:
//   BIAS      bias_en high; wait BIAS_WAIT cycles for the constant-gm bias and the tank to
//             start (the reset codes already start the oscillator, which makes clk_ctl).
//   AMP       amp_en high: dlf_amp moves the tail DAC code.  Leaves when the amplitude loop's
//             direction has reversed AMP_REV times (it dithers around the target), or after
//             AMP_MAX cycles.  The amplitude code is held from then on.
//   BAND      bank_en high: dlf_bank searches the band with injection gated (inj_en low).
//             bank_done -> WAIT_INJ; bank_fail -> FAIL.
//   WAIT_INJ  counts cnt down; injection follows cnt cycles after the state is entered (the
//             state loads cnt = INJ_WAIT).  The bank code is frozen from here on.
//   INJ       inj_en high; bank code frozen (dlf_bank moves only with inj_en low).  A loss of
//             lock (lol) with relock_en high that has held RELOCK_WAIT cycles with no loss of
//             reference is a relock: -> BAND with walk high (dlf_bank searches from the
//             present code: the neighbour check only), relock pulses for one cycle (the
//             register block counts it); band search, WAIT_INJ and INJ then follow as at
//             start-up, and lock_det starts afresh when inj_en rises again.  RELOCK_WAIT =
//             8: lock_det's frequency check raises lol 3 clk cycles after the last level
//             change of a reference that stops, lor_det raises lor at most 7 cycles after it
//             (rtl/lor_det.sv), so a stopped reference is in LOR before the wait ends.  With
//             relock_en low lol holds until a restart (no relock).
//   FAIL      band_fail high; injection stays gated.  Left only by restart or reset.
//   LOR       loss of reference (lor_det): entered from any state but FAIL on the edge on
//             which lor rises (input lor_trip = lor_set or lor), so that inj_en falls on that
//             same edge; injection gated, the loop filters frozen by lor itself.  Left only by
//             restart or reset: the sequencer then runs the whole start-up again (lor is
//             still high in the cycle of the clear pulse, which lor_trip then does not act on).
// amp_skip (the register block's amplitude override) ends AMP at once; the bank override
// makes dlf_bank report done at once.
// restart (one cycle) returns to BIAS from any state and pulses clear for one cycle, which
// clears the lock detector's sticky lol and the loss-of-reference detector's sticky lor.
// Every output is a flop; bias_en, inj_en and band_fail are decoded from the next state so
// that they change on the same edge as the state.
module seq #(
    parameter int BIAS_WAIT = 128,   // 1.17 us at 109.375 MHz
    parameter int AMP_REV   = 4,     // direction reversals of the amplitude loop
    parameter int AMP_MAX   = 2048,  // 18.7 us: > 63 steps of dlf_amp at M = 16
    parameter int INJ_WAIT  = 8,     // clk cycles from the end of band search to injection
    parameter int RELOCK_WAIT = 8    // clk cycles of lol in INJ before a relock
) (
    input  logic clk,
    input  logic rst_n,
    input  logic restart,
    input  logic amp_step,     // dlf_amp updated its code in the previous cycle
    input  logic amp_up,       // direction of that update
    input  logic bank_done,
    input  logic bank_fail,
    input  logic lor_trip,     // loss of reference: lor rises on this edge, or is high
    input  logic amp_skip,     // amplitude override: no amplitude loop
    input  logic lol,          // lock_det's loss of lock
    input  logic relock_en,    // the register block's CFG bit 0: relock after a loss of lock
    output logic bias_en,
    output logic amp_en,
    output logic bank_en,
    output logic inj_en,
    output logic band_fail,
    output logic clear,
    output logic walk,         // band search from the present code (a relock's BAND)
    output logic relock,       // one-cycle pulse: a relock starts (INJ -> BAND)
    output logic [2:0] state  // for the register block's status read-back
);
    // State codes (plain localparams, so that a bench can deposit a state by name).
    localparam logic [2:0] BIAS = 3'd0, AMP = 3'd1, BAND = 3'd2, WAIT_INJ = 3'd3,
                           INJ = 3'd4, FAIL = 3'd5, LOR = 3'd6;

    localparam int CW0 = (BIAS_WAIT > AMP_MAX) ? BIAS_WAIT : AMP_MAX;
    localparam int CW1 = (CW0 > RELOCK_WAIT) ? CW0 : RELOCK_WAIT;
    localparam int CW = $clog2(((CW1 > INJ_WAIT) ? CW1 : INJ_WAIT) + 2);
    localparam int NW = $clog2(AMP_REV + 2);

    logic [2:0]    state_nx;
    logic [CW-1:0] cnt, cnt_nx;
    logic [NW-1:0] nrev, nrev_nx;
    logic          up_prev, up_prev_nx;
    logic          have_dir, have_dir_nx;
    logic          walk_nx;

    always_comb begin
        state_nx    = state;
        cnt_nx      = cnt;
        nrev_nx     = nrev;
        up_prev_nx  = up_prev;
        have_dir_nx = have_dir;
        walk_nx     = walk;
        if (restart) begin
            state_nx    = BIAS;
            cnt_nx      = '0;
            nrev_nx     = '0;
            have_dir_nx = 1'b0;
            walk_nx     = 1'b0;
        end else if (lor_trip && !clear && state != FAIL) begin
            state_nx = LOR;
            walk_nx  = 1'b0;
        end else begin
            case (state)
                BIAS: begin
                    if (cnt >= CW'(BIAS_WAIT - 1)) begin
                        state_nx    = AMP;
                        cnt_nx      = '0;
                        nrev_nx     = '0;
                        have_dir_nx = 1'b0;
                    end else begin
                        cnt_nx = cnt + CW'(1);
                    end
                end
                AMP: begin
                    cnt_nx = cnt + CW'(1);
                    if (amp_step) begin
                        have_dir_nx = 1'b1;
                        up_prev_nx  = amp_up;
                        if (have_dir && amp_up != up_prev) nrev_nx = nrev + NW'(1);
                    end
                    if (amp_skip || nrev >= NW'(AMP_REV) || cnt >= CW'(AMP_MAX - 1)) begin
                        state_nx = BAND;
                        cnt_nx   = '0;
                    end
                end
                BAND: begin
                    if (bank_fail) begin
                        state_nx = FAIL;
                        walk_nx  = 1'b0;
                    end else if (bank_done) begin
                        state_nx = WAIT_INJ;
                        cnt_nx   = CW'(INJ_WAIT);
                        walk_nx  = 1'b0;
                    end
                end
                WAIT_INJ: begin
                    // cnt deposited or loaded = N: inj_en rises on the N-th edge from here.
                    if (cnt <= CW'(1)) state_nx = INJ;
                    cnt_nx = (cnt == '0) ? '0 : cnt - CW'(1);
                end
                INJ: begin
                    // cnt counts the cycles of lol (0 on entry: WAIT_INJ leaves it at 0)
                    if (lol && relock_en) begin
                        if (cnt >= CW'(RELOCK_WAIT - 1)) begin
                            state_nx = BAND;
                            cnt_nx   = '0;
                            walk_nx  = 1'b1;
                        end else begin
                            cnt_nx = cnt + CW'(1);
                        end
                    end else begin
                        cnt_nx = '0;
                    end
                end
                FAIL: ;
                LOR:  ;
                default: state_nx = BIAS;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= BIAS;
            cnt       <= '0;
            nrev      <= '0;
            up_prev   <= 1'b0;
            have_dir  <= 1'b0;
            bias_en   <= 1'b1;
            amp_en    <= 1'b0;
            bank_en   <= 1'b0;
            inj_en    <= 1'b0;
            band_fail <= 1'b0;
            clear     <= 1'b0;
            walk      <= 1'b0;
            relock    <= 1'b0;
        end else begin
            state     <= state_nx;
            cnt       <= cnt_nx;
            nrev      <= nrev_nx;
            up_prev   <= up_prev_nx;
            have_dir  <= have_dir_nx;
            bias_en   <= 1'b1;
            amp_en    <= (state_nx == AMP);
            bank_en   <= (state_nx == BAND);
            inj_en    <= (state_nx == INJ);
            band_fail <= (state_nx == FAIL);
            clear     <= restart;
            walk      <= walk_nx;
            relock    <= (state == INJ) && (state_nx == BAND);
        end
    end
endmodule
