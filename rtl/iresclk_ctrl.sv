`timescale 1ns/1ps
// iresclk_ctrl: the logic of iresclk (clock clk_ctl = 109.375 MHz from the oscillator's
// divider chain, so it runs whenever the oscillator runs; one comparison cycle of the
// 218.75 MHz bang-bang detector is half a clk period).
//
// Ties together seq (start-up sequencer), dlf_bank (band search), dlf_amp (amplitude loop),
// lock_det (lock and loss of lock), lor_det (loss of reference), qmon_ctrl (the quadrature
// monitor's search) and regs (the SPI register block; its register map is in rtl/regs.sv).
// Inside:
//   - a reset synchroniser on rst_n: asynchronous assert, release synchronised by two flops;
//   - a one-flop input register on bb_early, bb_late, pk_high, qmon_high and osc_ph (retimed
//     on clk_ctl by the analog side already; the register keeps the logic's first flops off
//     the pins, and for osc_ph, whose samples are taken on the reference chain's edges, it is
//     the second stage of the synchroniser whose first is the analog side's kit flop; lock_det
//     and dlf_bank read it);
//     ref_tick and the SPI pins are asynchronous and go through two-flop synchronisers in
//     lor_det and regs.
// Loss of reference: lor_det's lor_set (lor rises on the next edge) and lor put the sequencer
// in LOR, which gates inj_en off on the edge on which lor rises, and freeze both loop
// filters on that edge; a restart (register CTRL) or a reset is the only way out.  The loop
// filters step their codes only on a fresh level change of ref_tick (lor_det's ref_fresh)
// that came after the step was decided, so that no step rests on a decision taken after the
// reference stopped (rtl/lor_det.sv).
// Loss of lock (lock_det's lol) that is not a loss of reference: with the register block's
// CFG bit 0 set (its reset value) the sequencer relocks, RELOCK_WAIT cycles after lol rose if
// lor has not come by then: injection gated, band search from the present code (dlf_bank's
// walk: the neighbour check, no successive approximation), injection enabled again, which
// starts lock_det afresh (lol falls); the register block counts the relocks (RELOCKS).
// With CFG bit 0 clear, lol holds until a restart, as before.
// Reset values START THE OSCILLATOR (clk_ctl comes from it): bias_en = 1, amp_code = 28,
// bank_code = 16, inj_code = 48, inj_en = 0, qinj = 0 (the base mode).  Every output is driven after reset (no x or z).
// The amplitude reset code 28 keeps the core within its ratings at every corner from the
// first cycle: at the fast corner, cold, codes above 31 overstress it (Vds 1.51 V at code 32,
// rating 1.5 V), so a higher reset code would do so until the loop walked down.  From 28 the
// loop walks up to the settled code (about 55 at the slow corner: 27 steps of AMP_M = 16
// cycles, 432 cycles, and the reversals that end AMP, well within AMP_MAX = 2048).
module iresclk_ctrl #(
    parameter int BIAS_WAIT = 128,   // seq: bias settling, clk cycles
    parameter int AMP_REV   = 4,     // seq: amplitude loop reversals that end AMP
    parameter int AMP_MAX   = 2048,  // seq: longest AMP state, clk cycles
    parameter int INJ_WAIT  = 8,     // seq: end of band search to injection, clk cycles
    parameter int AMP_M     = 16,    // dlf_amp: clk cycles a step
    parameter int AMP_MAX_CODE = 63, // dlf_amp: highest amplitude code (device ratings)
    parameter int BANK_N    = 256,   // dlf_bank: decisions voted a step (see dlf_bank)
    parameter int BANK_SETTLE = 4,   // dlf_bank: samples ignored after a code change
    parameter int BANK_M    = 64,    // dlf_bank: phase-sampler samples a code at the end of band
                                     // search, which ends on the nearer code of its bracket
    parameter int LOCK_PH_SETTLE = 4, // lock_det: samples of pull-in before the phase sampler's
                                     // code is judged
    parameter int LOCK_WIN  = 8,     // lock_det: samples over which the code's net travel is
                                     // summed (a travel of 2 states is a beat)
    parameter int LOCK_AT   = 11,    // lock_det: earliest sample after inj_en for lock (the
                                     // flag 22 comparison cycles after inj_en at the earliest)
    parameter int LOL_HOLD  = 4,     // lock_det: consecutive samples with a beat for lol
    parameter int FREQ_EV   = 2,     // lock_det: ref_tick level changes with no slip for lock
    parameter int RELOCK_WAIT = 8,   // seq: clk cycles of lol before a relock (a loss of
                                     // reference raises lor within them)
    parameter int LOR_CYCLES = 4     // lor_det: clk cycles with no ref_tick change for lor
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb_early,
    input  logic       bb_late,
    input  logic       ref_tick,
    input  logic [1:0] osc_ph,     // the phase sampler's Gray code, retimed into clk by the
                                   // analog side's kit flops (lock_det)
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
    output logic       qinj,       // the quadrature-injection mode (register CFG bit 1, applied
                                   // while injection is gated; rtl/regs.sv)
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
    logic early_q, late_q, pk_high_q, qmon_high_q;
    logic [1:0] osc_ph_q;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early_q     <= 1'b0;
            late_q      <= 1'b0;
            pk_high_q   <= 1'b0;
            qmon_high_q <= 1'b0;
            osc_ph_q    <= 2'b00;
        end else begin
            early_q     <= bb_early;
            late_q      <= bb_late;
            pk_high_q   <= pk_high;
            qmon_high_q <= qmon_high;
            osc_ph_q    <= osc_ph;
        end
    end

    logic amp_en, bank_en, amp_step, amp_up, bank_done, bank_fail, seq_clear;
    logic [2:0] seq_state;
    logic seq_restart, qmon_start, bank_ovr, amp_ovr, relock_en, bank_walk, seq_relock;
    logic [4:0] ovr_bank;
    logic [5:0] ovr_amp;
    logic ref_ev, ref_fresh, lor_armed, lor_set, freeze;
    logic qmon_busy, qmon_done;
    logic [6:0] qmon_reading;

    assign freeze = lor_set | lor;

    lor_det #(.LOR_CYCLES(LOR_CYCLES)) u_lor (
        .clk(clk), .rst_n(rst_sync_n), .clear(seq_clear), .arm(bank_en), .ref_tick(ref_tick),
        .ref_ev(ref_ev), .ref_fresh(ref_fresh), .armed(lor_armed), .lor_set(lor_set), .lor(lor)
    );

    seq #(
        .BIAS_WAIT(BIAS_WAIT), .AMP_REV(AMP_REV), .AMP_MAX(AMP_MAX), .INJ_WAIT(INJ_WAIT),
        .RELOCK_WAIT(RELOCK_WAIT)
    ) u_seq (
        .clk(clk), .rst_n(rst_sync_n), .restart(seq_restart),
        .amp_step(amp_step), .amp_up(amp_up), .bank_done(bank_done), .bank_fail(bank_fail),
        .lor_trip(freeze), .amp_skip(amp_ovr), .lol(lol), .relock_en(relock_en),
        .bias_en(bias_en), .amp_en(amp_en), .bank_en(bank_en), .inj_en(inj_en),
        .band_fail(band_fail), .clear(seq_clear), .walk(bank_walk), .relock(seq_relock),
        .state(seq_state)
    );

    dlf_amp #(.M(AMP_M), .RESET_CODE(28), .AMP_MAX_CODE(AMP_MAX_CODE)) u_amp (
        .clk(clk), .rst_n(rst_sync_n), .en(amp_en), .freeze(freeze), .ok(ref_fresh),
        .ovr(amp_ovr), .ovr_code(ovr_amp), .pk_high(pk_high_q),
        .code(amp_code), .step(amp_step), .up(amp_up)
    );

    dlf_bank #(.N(BANK_N), .SETTLE(BANK_SETTLE), .M(BANK_M), .RESET_CODE(16)) u_bank (
        .clk(clk), .rst_n(rst_sync_n), .en(bank_en), .inj_en(inj_en), .freeze(freeze),
        .ok(ref_fresh), .ovr(bank_ovr), .ovr_code(ovr_bank), .walk(bank_walk),
        .early(early_q), .late(late_q), .osc_ph(osc_ph_q), .code(bank_code), .done(bank_done),
        .fail(bank_fail)
    );

    lock_det #(.PH_SETTLE(LOCK_PH_SETTLE), .WIN(LOCK_WIN), .LOL_HOLD(LOL_HOLD),
               .FREQ_EV(FREQ_EV), .LOCK_AT(LOCK_AT)) u_lock (
        .clk(clk), .rst_n(rst_sync_n), .clear(seq_clear), .inj_en(inj_en),
        .osc_ph(osc_ph_q), .ref_ev(ref_ev), .lock(lock), .lol(lol)
    );

    // the monitor's search keeps its own SETTLE (its module's default, set for its filter)
    qmon_ctrl u_qmon (
        .clk(clk), .rst_n(rst_sync_n), .start(qmon_start), .qmon_high(qmon_high_q),
        .qmon_code(qmon_code), .qmon_swap(qmon_swap), .qmon_en(qmon_en),
        .busy(qmon_busy), .done(qmon_done), .reading(qmon_reading)
    );

    regs u_regs (
        .clk(clk), .rst_n(rst_sync_n),
        .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
        .lock(lock), .lol(lol), .lor(lor), .band_fail(band_fail), .inj_en(inj_en),
        .bias_en(bias_en), .seq_state(seq_state), .bank_code(bank_code), .amp_code(amp_code),
        .qmon_reading(qmon_reading), .qmon_busy(qmon_busy), .qmon_done(qmon_done),
        .qmon_code(qmon_code), .qmon_swap(qmon_swap), .qmon_en(qmon_en),
        .relock(seq_relock),
        .restart(seq_restart), .qmon_start(qmon_start), .bank_ovr(bank_ovr), .amp_ovr(amp_ovr),
        .relock_en(relock_en), .qinj(qinj),
        .ovr_bank(ovr_bank), .ovr_amp(ovr_amp), .inj_code(inj_code)
    );
endmodule
