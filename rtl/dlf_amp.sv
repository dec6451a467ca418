`timescale 1ns/1ps
// dlf_amp: digital loop filter of the amplitude loop.
//
// Once every M clk_ctl cycles while en is high, the registered comparator decision pk_high
// (tank amplitude above the peak detector's reference) lowers code by one, otherwise raises it
// by one (the step lands a few cycles later, below); the code clamps at 0 and AMP_MAX_CODE
// and holds while en is low.  M leaves the peak detector and its comparator time to settle
// after each step of the tail DAC: at 109.375 MHz
// the default M = 16 is 146 ns a step.  AMP_MAX_CODE (default 63) is the highest code at
// which no core, coupling or injection device exceeds its rating; the reset code is
// min(RESET_CODE, AMP_MAX_CODE).
//
// Every M cycles a step is decided (the pk_high of that cycle gives its direction) and held
// pending; it is applied only on a cycle with ok high (lor_det's ref_fresh: a level change of
// ref_tick just out of the synchroniser, or the reference not seen at all yet) on the 3rd
// edge after the decision or later, that is on a level change that came after the clk edge
// of the decision (the synchroniser takes 3 edges from a level change to ref_fresh): the
// reference is known to have run past the decision before its step moves the code.  While the
// reference runs (a level change every 2 cycles) a step lands 3 or 4 cycles after its
// decision; the next decision comes M cycles after the last one (the count waits at M - 1
// while a step is pending), so the steps keep M cycles apart.  freeze (loss of reference)
// holds the code, the count and a pending step, which lor then keeps from ever landing; en
// low drops a pending step.
//
// Override (ovr high, from the register block): while en is high (the sequencer's AMP
// state, which the override shortens to one cycle) the code takes ovr_code (clamped at
// AMP_MAX_CODE) unless frozen; the sequencer then skips the amplitude loop.  As with the bank,
// THE CODE MOVES ONLY WHILE en IS HIGH: an override written in another state (band search,
// the wait for injection, injection, FAIL, LOR) lands at the next start-up, never under
// injection.
//
// step pulses high for one cycle in the cycle after each update and up gives the direction
// of that update, so that the sequencer can count the loop's direction reversals (the
// bang-bang loop has settled once it dithers between two neighbouring codes).
module dlf_amp #(
    parameter int M            = 16,   // clk cycles between two code updates
    parameter int RESET_CODE   = 28,   // code at reset: starts the oscillator, and stays
                                       // within the core's ratings at the fast corner
    parameter int AMP_MAX_CODE = 63    // highest code the loop or the override may set
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       freeze,
    input  logic       ok,
    input  logic       ovr,
    input  logic [5:0] ovr_code,
    input  logic       pk_high,
    output logic [5:0] code,
    output logic       step,
    output logic       up
);
    localparam int CW = (M > 1) ? $clog2(M) : 1;
    localparam logic [5:0] MAXC  = 6'((AMP_MAX_CODE < 63) ? AMP_MAX_CODE : 63);
    localparam logic [5:0] RESC  = 6'((RESET_CODE < AMP_MAX_CODE) ? RESET_CODE : AMP_MAX_CODE);
    localparam logic [1:0] LAND_AGE = 2'd2;  // age of a pending step from which it may land:
                                             // the 3rd edge after its decision
    logic [CW-1:0] cnt;
    logic          pend;       // a decided step waits to land
    logic          pend_up;    // its direction
    logic [1:0]    age;        // edges since its decision, less one (saturates at LAND_AGE)

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= RESC;
            cnt     <= '0;
            step    <= 1'b0;
            up      <= 1'b0;
            pend    <= 1'b0;
            pend_up <= 1'b0;
            age     <= 2'd0;
        end else begin
            step <= 1'b0;
            if (freeze) begin
                // Loss of reference: code, count and a pending step held.
            end else if (!en) begin
                cnt  <= '0;
                pend <= 1'b0;
            end else if (ovr) begin
                cnt  <= '0;
                pend <= 1'b0;
                code <= (ovr_code > MAXC) ? MAXC : ovr_code;
            end else begin
                // the decision, every M cycles (the count waits while a step is pending)
                if (cnt != CW'(M - 1)) begin
                    cnt <= cnt + CW'(1);
                end else if (!pend) begin
                    cnt     <= '0;
                    pend    <= 1'b1;
                    pend_up <= !pk_high;
                    age     <= 2'd0;
                end
                // the step lands on a level change of ref_tick that followed the decision
                if (pend) begin
                    if (age != LAND_AGE) begin
                        age <= age + 2'd1;
                    end else if (ok) begin
                        pend <= 1'b0;
                        step <= 1'b1;
                        up   <= pend_up;
                        if (!pend_up) begin
                            if (code != 6'd0) code <= code - 6'd1;
                        end else begin
                            if (code < MAXC) code <= code + 6'd1;
                        end
                    end
                end
            end
        end
    end
endmodule
