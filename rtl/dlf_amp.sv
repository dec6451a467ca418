`timescale 1ns/1ps
// dlf_amp: digital loop filter of the amplitude loop.
//
// Once every M clk_ctl cycles while en is high, the registered comparator decision pk_high
// (tank amplitude above the peak detector's reference) lowers code by one, otherwise raises it
// by one; the code clamps at 0 and 63 and holds while en is low.  M leaves the peak detector
// and its comparator time to settle after each step of the tail DAC: at 109.375 MHz the
// default M = 16 is 146 ns a step.
//
// step pulses high for one cycle in the cycle after each update and up gives the direction
// of that update, so that the sequencer can count the loop's direction reversals (the
// bang-bang loop has settled once it dithers between two neighbouring codes).
module dlf_amp #(
    parameter int M          = 16,   // clk cycles between two code updates
    parameter int RESET_CODE = 40    // code at reset: starts the oscillator
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pk_high,
    output logic [5:0] code,
    output logic       step,
    output logic       up
);
    localparam int CW = (M > 1) ? $clog2(M) : 1;
    logic [CW-1:0] cnt;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 6'(RESET_CODE);
            cnt  <= '0;
            step <= 1'b0;
            up   <= 1'b0;
        end else begin
            step <= 1'b0;
            if (!en) begin
                cnt <= '0;
            end else if (cnt == CW'(M - 1)) begin
                cnt  <= '0;
                step <= 1'b1;
                up   <= !pk_high;
                if (pk_high) begin
                    if (code != 6'd0) code <= code - 6'd1;
                end else begin
                    if (code != 6'd63) code <= code + 6'd1;
                end
            end else begin
                cnt <= cnt + CW'(1);
            end
        end
    end
endmodule
