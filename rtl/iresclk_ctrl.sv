`timescale 1ns/1ps
// iresclk_ctrl: the logic of iresclk (clock clk_ctl = 109.375 MHz from the oscillator's
// divider chain, so it runs whenever the oscillator runs; one comparison cycle of the
// 218.75 MHz bang-bang detector is half a clk period).
//
// Ties together seq (start-up sequencer), dlf_bank (band search), dlf_amp (amplitude loop)
// and lock_det (lock and loss of lock).  Inside:
//   - a reset synchroniser on rst_n: asynchronous assert, release synchronised by two flops;
//   - a one-flop input register on bb_early, bb_late and pk_high (retimed on clk_ctl by the
//     analog side already; the register keeps the logic's first flops off the pins).
// Reset values START THE OSCILLATOR (clk_ctl comes from it): bias_en = 1, amp_code = 40,
// bank_code = 16, inj_code = 32, inj_en = 0.  Every output is driven after reset (no x or z).
// Not built yet, tied to 0 here: lor (lor_det, loss of reference), qmon_code, qmon_swap,
// qmon_en (qmon_ctrl, quadrature monitor) and spi_miso (regs, the SPI register block); those
// modules come later, and with them the uses of ref_tick, qmon_high and the SPI inputs.
module iresclk_ctrl #(
    parameter int BIAS_WAIT = 128,   // seq: bias settling, clk cycles
    parameter int AMP_REV   = 4,     // seq: amplitude loop reversals that end AMP
    parameter int AMP_MAX   = 2048,  // seq: longest AMP state, clk cycles
    parameter int INJ_WAIT  = 8,     // seq: end of band search to injection, clk cycles
    parameter int AMP_M     = 16,    // dlf_amp: clk cycles a step
    parameter int BANK_N    = 8,     // dlf_bank: decisions voted a step
    parameter int BANK_SETTLE = 4,   // dlf_bank: samples ignored after a code change
    parameter int LOCK_WIN  = 8,     // lock_det: equal samples for lock
    parameter int LOL_HOLD  = 4      // lock_det: opposite samples for loss of lock
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb_early,
    input  logic       bb_late,
    input  logic       ref_tick,
    input  logic       pk_high,
    input  logic       qmon_high,
    input  logic       spi_sclk,
    input  logic       spi_csn,
    input  logic       spi_mosi,
    output logic       bias_en,
    output logic [5:0] amp_code,
    output logic [4:0] bank_code,
    output logic [5:0] inj_code,
    output logic       inj_en,
    output logic [5:0] qmon_code,
    output logic       qmon_swap,
    output logic       qmon_en,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       band_fail,
    output logic       spi_miso
);
    // Reset synchroniser.
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Input register.
    logic early_q, late_q, pk_high_q;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early_q   <= 1'b0;
            late_q    <= 1'b0;
            pk_high_q <= 1'b0;
        end else begin
            early_q   <= bb_early;
            late_q    <= bb_late;
            pk_high_q <= pk_high;
        end
    end

    // Injection strength: held at its reset value until regs can write it.
    logic [5:0] inj_code_q;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) inj_code_q <= 6'd32;
        else             inj_code_q <= inj_code_q;
    end
    assign inj_code = inj_code_q;

    logic amp_en, bank_en, amp_step, amp_up, bank_done, bank_fail, seq_clear;
    logic seq_restart;
    assign seq_restart = 1'b0;   // regs (later) will restart the sequence after lol

    seq #(
        .BIAS_WAIT(BIAS_WAIT), .AMP_REV(AMP_REV), .AMP_MAX(AMP_MAX), .INJ_WAIT(INJ_WAIT)
    ) u_seq (
        .clk(clk), .rst_n(rst_sync_n), .restart(seq_restart),
        .amp_step(amp_step), .amp_up(amp_up), .bank_done(bank_done), .bank_fail(bank_fail),
        .bias_en(bias_en), .amp_en(amp_en), .bank_en(bank_en), .inj_en(inj_en),
        .band_fail(band_fail), .clear(seq_clear)
    );

    dlf_amp #(.M(AMP_M), .RESET_CODE(40)) u_amp (
        .clk(clk), .rst_n(rst_sync_n), .en(amp_en), .pk_high(pk_high_q),
        .code(amp_code), .step(amp_step), .up(amp_up)
    );

    dlf_bank #(.N(BANK_N), .SETTLE(BANK_SETTLE), .RESET_CODE(16)) u_bank (
        .clk(clk), .rst_n(rst_sync_n), .en(bank_en), .inj_en(inj_en),
        .early(early_q), .late(late_q), .code(bank_code), .done(bank_done), .fail(bank_fail)
    );

    lock_det #(.LOCK_WIN(LOCK_WIN), .LOL_HOLD(LOL_HOLD)) u_lock (
        .clk(clk), .rst_n(rst_sync_n), .clear(seq_clear), .inj_en(inj_en),
        .early(early_q), .late(late_q), .lock(lock), .lol(lol)
    );

    // Outputs of modules not built yet (lor_det, qmon_ctrl, regs come later).
    assign qmon_code = 6'd0;
    assign qmon_swap = 1'b0;
    assign qmon_en   = 1'b0;
    assign lor       = 1'b0;
    assign spi_miso  = 1'b0;
endmodule
