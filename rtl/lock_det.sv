`timescale 1ns/1ps
// lock_det: lock and loss-of-lock flags from the phase sampler's Gray code (osc_ph) and a
// frequency check of the incoming clock against clk_ctl.
//
// Phase sampler (osc_ph, iresclk blocks and ports).  Two sense-amplifier samplers read the
// oscillator chain's divide-by-2 quadrature (two CML latches at 3.5 GHz) on an edge of the
// reference chain's 218.75 MHz clock; a kit flop a bit, on clk_ctl's rising edge, retimes
// them (the first stage of the synchroniser), and iresclk_ctrl's input register is the
// second.  So one new code comes a clk cycle (the sample of one of that cycle's two
// reference edges), some two clk cycles after its sampling edge.  The code is the
// divide-by-2's state at the sampling edge: the oscillator's phase against the incoming
// clock in half oscillator cycles, four states for two oscillator cycles, Gray coded:
//   00 -> 01 -> 11 -> 10 -> 00   a step of +1 each: the oscillator gains phase (runs fast);
//   the other way a step of -1; both bits changed: 2 states from the last code (the
//   direction unknown).
// Locked, the phase against the incoming clock keeps still: the code holds one value, or
// dithers between two neighbours when the sampling edge sits on a latch transition.  Which
// value is not fixed: the reference chain's delay against the divide-by-2 tap path (540.9 /
// 733.0 / 410.8 ps from input to sample at tt / slow / fast: Divider chains, section On the
// present design) moves with temperature and supply by more than an oscillator period
// (192 ps, 2.7 states), and with the bank frozen the locked phase asin(dw / wL) walks as the
// free-running frequency drifts.  A beat slips a whole oscillator cycle, two states, every
// beat period.
//
// The beat rule: the net travel of the code within a bounded window.  From sample
// PH_SETTLE + 1 after inj_en on (the samples before it are the pull-in), each sample's code
// is compared with the last accepted one:
//   a step of +1 or -1   accepted, the step summed;
//   2 states away        held back once (a single sample off by 2 states is a glitch, and
//                        the next sample shows it: back within one state of the accepted
//                        code, it is dropped); the same code again on the next sample is a
//                        confirmed jump, a travel of 2 states (a whole oscillator cycle, its
//                        direction unknown), and becomes the accepted code.
//   beat seen = the signed steps of the last WIN = 8 samples add up to 2 or more states
//               either way, or a confirmed jump lies within them.
// So the reference of the travel is the code WIN samples back: it follows a slow drift.
// Window and hold, from two figures:
//   - the fastest drift a locked loop shows: the whole spread of the reference chain's delay
//     over the corners, 192 ps, even within 1 us (no temperature ramp or supply change moves
//     it so fast) is 0.19 ps a ns, 14 ps over a window of WIN samples (73 ns): a drift of
//     2 states (143 ps) within the window needs 10 times that, and a locked dither of one
//     state on top of a drift of one state still sums to 1 at most;
//   - the slowest beat that must be caught: 2 % beyond the lock edge (the plant's edges at tt
//     are 86.9 MHz above and 97.2 MHz below), a beat of f_edge sqrt(1.02^2 - 1) = 17.5 and
//     19.5 MHz, a slip every 6.3 and 5.6 samples.  Before lock the window spans every sample
//     judged (samples PH_SETTLE + 1 to LOCK_AT, 7 samples), so a beat of up to 7 samples
//     shows before the flag could rise.  After lock the window of 8 samples sees a slip of
//     any beat (the slip itself takes 1 or 2 samples; the beat lingers between slips).
//   lol = a beat seen on LOL_HOLD = 4 consecutive samples (persistence: a lone glitch or a
//         dither never holds that long; a slip stays in the window for WIN samples).
// The bang-bang decision plays no part: a locked loop's divided edges may sit within the
// detector's resolution, and then its decision dithers (seen on transistors: a locked loop,
// its phase constant to 1 degree, changed decision twice between cycles 16 and 20), so no
// rule on it is kept.
//
// Frequency: ref_ev, the level changes of ref_tick (incoming clock / 256) seen through
// lor_det's synchroniser: locked, clk_ctl = f/64 and ref_tick = f/256 keep an exact ratio, a
// level change every 2 clk cycles at a fixed phase.  The check sums the intervals between
// level changes less 2 (drift, in clk cycles, from the first change after inj_en rose): a
// locked oscillator keeps |drift| <= 1 (a change that sits on a clk edge may be sampled one
// cycle early or late, and the next one puts it back); |drift| >= SLIP = 2 is a slip, also
// when a change is so late that the drift is sure to reach 2 when it comes.  A slip before
// lock restarts the check's count (an irregular first interval of a reference chain that
// starts with injection then costs only the two level changes after it).  It sees what the
// phase sampler aliases: one sample a clk cycle (9.14 ns) cannot tell a beat whose mean
// frequency lies near k x 218.75 MHz (the phase moves a whole number of 2 oscillator cycles
// a sample), some 8 bank steps from the oscillator, where band search never leaves it.
//
//   lock  rises when inj_en is high and, at sample LOCK_AT = 11 after inj_en rose (the first
//         sample is taken on the edge after inj_en rises) or later: no beat seen and no code
//         held back on any of the LOCK_AT - PH_SETTLE samples judged so far (after a beat,
//         as many consecutive quiet samples), and at least FREQ_EV = 2 level changes have
//         come since inj_en rose, or since the last slip, with no slip.  The flag so comes
//         22 comparison cycles after inj_en at the earliest; a pull-in that has settled by
//         sample PH_SETTLE gets it then (row lock_flag_time of the iresclk specification:
//         at most 30).  LOCK_AT = 11 rather than 10: over the logic bench's seeded starts
//         (300 a set on the model's plant at tt; The logic: results, section The
//         seeded-start counts) LOCK_AT = 10 let the flag rise in 2 of 300 starts 2 % above
//         the lock edge (and in 271 and 104 of 300 at 1 % above and below), LOCK_AT = 11 in
//         none (126 and 12 at 1 %).
//   lol   the beat held LOL_HOLD samples (before or after lock), a slip after lock, or
//         inj_en falling after lock.  lol keeps lock low and holds until clear (a restart),
//         reset, or injection enabled again (the sequencer's relock: it gates injection,
//         runs band search and enables injection again, which starts the detector afresh).
module lock_det #(
    parameter int PH_SETTLE = 4,  // samples of pull-in: the first judged sample is the next
    parameter int WIN       = 8,  // samples over which the net travel is summed
    parameter int LOL_HOLD  = 4,  // consecutive samples with a beat seen for lol
    parameter int FREQ_EV   = 2,  // level changes of ref_tick, with no slip, for lock
    parameter int LOCK_AT   = 11  // lock rises at this sample after inj_en at the earliest
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,     // sequencer restart: clears lol and lock
    input  logic       inj_en,
    input  logic [1:0] osc_ph,    // the phase sampler's Gray code, through the input register
    input  logic       ref_ev,    // a level change of ref_tick (lor_det's synchroniser)
    output logic       lock,
    output logic       lol
);
    localparam int QUIET = LOCK_AT - PH_SETTLE;   // quiet judged samples for lock
    localparam int NMAX = (PH_SETTLE > LOCK_AT) ? PH_SETTLE : LOCK_AT;
    localparam int NW = $clog2(NMAX + 2);
    localparam int QW = $clog2(QUIET + 2);
    localparam int HW = $clog2(LOL_HOLD + 1);
    localparam int EW = $clog2(FREQ_EV + 1);
    localparam int JW = $clog2(WIN + 1);
    localparam int TW = $clog2(WIN + 1) + 2;      // signed sum of WIN steps of -1..1

    logic          inj_q;      // inj_en at the previous edge: a rise starts the detector afresh
    logic          fresh;
    logic [NW-1:0] nsamp;      // samples taken since inj_en rose (saturates at NMAX)
    logic          judged;     // this sample is past the pull-in

    // The phase sampler's travel.
    logic [1:0]        acc;        // the last accepted code
    logic              pend;       // the last sample was 2 states from acc (held back)
    logic [1:0]        dk;
    logic signed [1:0] st_new;     // this sample's accepted step, -1..1
    logic              j_new;      // this sample confirms a jump
    logic signed [1:0] st_hist [WIN];   // the last WIN steps, [0] the newest
    logic [WIN-1:0]    j_hist;          // the last WIN confirmed jumps
    logic signed [TW-1:0] tr, tr_nx;    // sum of st_hist
    logic [JW-1:0]     nj, nj_nx;       // jumps in j_hist
    logic              beat;        // a beat seen on this sample
    logic              pend_nx;
    logic [HW-1:0]     brun;        // consecutive samples with a beat seen (saturates)
    logic [QW-1:0]     quiet;       // consecutive judged samples with none (saturates at QUIET)
    logic              lol_now;     // the beat has held LOL_HOLD samples
    logic signed [1:0] st_old;      // the step and jump that leave the window
    logic              j_old;
    assign st_old = st_hist[WIN-1];
    assign j_old  = j_hist[WIN-1];

    // Frequency check.
    logic [2:0]        iv;      // clk cycles since the last level change (saturates at 7)
    logic signed [3:0] drift;   // sum of (interval - 2) since the first change after inj_en
    logic [EW-1:0]     nev;     // level changes since inj_en (saturates at FREQ_EV)
    logic signed [4:0] d_ev;    // drift with this cycle's interval, when a change comes now
    logic signed [4:0] d_late;  // the least drift the next change can give, when none comes
    logic              slip;
    logic              freq_ok;

    // Gray code to the divide-by-2 state 0..3 (00, 01, 11, 10).
    function automatic logic [1:0] gray_state(input logic [1:0] g);
        return {g[1], g[1] ^ g[0]};
    endfunction

    logic [1:0] k_new, k_acc;      // the divide-by-2 states of this sample and of acc
    assign k_new = gray_state(osc_ph);
    assign k_acc = gray_state(acc);

    always_comb begin
        fresh  = inj_en && !inj_q;
        judged = !fresh && nsamp >= NW'(PH_SETTLE);
        d_ev   = 5'(drift) + 5'(signed'({2'b0, iv})) - 5'sd2;
        d_late = 5'(drift) + 5'(signed'({2'b0, iv})) - 5'sd1;
        if (nev == '0)  slip = 1'b0;          // no reference point yet
        else if (ref_ev) slip = (d_ev >= 5'sd2) || (d_ev <= -5'sd2);
        else             slip = (d_late >= 5'sd2);
        freq_ok = (nev >= EW'(FREQ_EV)) && !slip;

        dk = k_new - k_acc;
        st_new  = 2'sd0;
        j_new   = 1'b0;
        pend_nx = 1'b0;
        if (judged) begin
            case (dk)
                2'd1:    st_new = 2'sd1;
                2'd3:    st_new = -2'sd1;
                2'd2:    begin
                             j_new   = pend;     // the same code twice: a jump of 2 states
                             pend_nx = !pend;    // first time: held back
                         end
                default: ;
            endcase
        end
        tr_nx = tr + TW'(st_new) - TW'(st_old);
        nj_nx = nj + JW'(j_new) - JW'(j_old);
        beat  = judged && ((tr_nx >= TW'(2)) || (tr_nx <= -TW'(2)) || (nj_nx != '0));
        lol_now = beat && (brun + HW'(1) >= HW'(LOL_HOLD));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inj_q  <= 1'b0;
            nsamp  <= '0;
            acc    <= 2'b00;
            pend   <= 1'b0;
            for (int i = 0; i < WIN; i++) st_hist[i] <= 2'sd0;
            j_hist <= '0;
            tr     <= '0;
            nj     <= '0;
            brun   <= '0;
            quiet  <= '0;
            lock   <= 1'b0;
            lol    <= 1'b0;
            iv     <= 3'd0;
            drift  <= 4'sd0;
            nev    <= '0;
        end else if (clear || !inj_en) begin
            inj_q  <= 1'b0;
            nsamp  <= '0;
            pend   <= 1'b0;
            for (int i = 0; i < WIN; i++) st_hist[i] <= 2'sd0;
            j_hist <= '0;
            tr     <= '0;
            nj     <= '0;
            brun   <= '0;
            quiet  <= '0;
            lock   <= 1'b0;
            iv     <= 3'd0;
            drift  <= 4'sd0;
            nev    <= '0;
            if (clear)     lol <= 1'b0;
            else if (lock) lol <= 1'b1;                     // injection fell after lock
        end else begin
            inj_q <= 1'b1;
            if (nsamp != NW'(NMAX)) nsamp <= nsamp + NW'(1);
            // Frequency check (from inj_en on; a slip before lock restarts it).
            if (slip && !lock) begin
                iv    <= 3'd0;
                drift <= 4'sd0;
                nev   <= '0;
            end else if (ref_ev) begin
                iv <= 3'd1;
                if (nev != '0) drift <= 4'(d_ev);
                if (nev != EW'(FREQ_EV)) nev <= nev + EW'(1);
            end else if (iv != 3'd7) begin
                iv <= iv + 3'd1;
            end
            // The phase sampler's travel over the window.
            if (!judged || dk != 2'd2 || pend) acc <= osc_ph;
            pend   <= pend_nx;
            st_hist[0] <= st_new;
            for (int i = 1; i < WIN; i++) st_hist[i] <= st_hist[i-1];
            j_hist <= {j_hist[WIN-2:0], j_new};
            tr     <= tr_nx;
            nj     <= nj_nx;
            if (beat) begin
                if (brun != HW'(LOL_HOLD)) brun <= brun + HW'(1);
            end else begin
                brun <= '0;
            end
            if (judged) begin
                if (beat || pend_nx)           quiet <= '0;
                else if (quiet != QW'(QUIET))  quiet <= quiet + QW'(1);
            end
            // The flags (lol from the edge before: a fresh start clears it).
            if (lol && !fresh) begin
                lock <= 1'b0;                                // held until clear or a new start
            end else if (lol_now || (lock && slip)) begin
                lol  <= 1'b1;
                lock <= 1'b0;
            end else begin
                lol <= 1'b0;
                if (!lock && nsamp + NW'(1) >= NW'(LOCK_AT) && judged && !beat && !pend_nx
                    && quiet + QW'(1) >= QW'(QUIET) && freq_ok)
                    lock <= 1'b1;
            end
        end
    end
endmodule
