`timescale 1ns/1ps
// lock_preset: BENCH-ONLY wrapper (not product logic) around iresclk_ctrl, with its ports.
//
// A closed-loop transistor bench cannot afford the whole start-up (bias wait, amplitude
// loop, band search: tens of microseconds).  Right after the reset synchroniser releases,
// this wrapper deposits (hierarchical blocking assignments, the digital analogue of .ic):
//   - the sequencer into WAIT_INJ with its down-counter at INJ_WAIT,
//   - the bank code at PRESET_BANK, the amplitude code at PRESET_AMP,
//   - the injection code (the register block's INJ register) at PRESET_INJ,
//   - the mode (the register block's CFG bit 1 and the mode in use, qinj) at PRESET_QINJ,
// so that inj_en rises INJ_WAIT clk cycles after the release (INJ_WAIT >= 1), with the codes
// preset; from there on the logic runs unchanged (lock_det, the bank freeze).  The deposit
// happens again at every release of reset.  The values are checked after the deposit and a
// mismatch stops the simulation with $fatal.  The bench must hold rst_n low at the start (as
// iresclk_ctrl itself needs) and release it once; clk must run during the reset.
//
// PRESET_AT_OP = 1 (the closed-loop transistor bench) makes the codes the analog side sees
// the same from its operating point on, so that no bank switch moves before injection (the
// bank's switch nodes take some 20 ns to settle after a code change):
//   - the bank, amplitude and injection code registers are forced to the presets from time 0
//     (through the reset) until the deposit, which releases them;
//   - every output bit whose value in that state is 1 (bias_en and the presets' 1 bits) is
//     inverted here, and the deck drives its analog net through a kit inverter instead of a
//     buffer: d_cosim's outputs are 0 until their first change, so the operating point then
//     holds every code net at its preset, and the reset changes none of them.
// PRESET_AT_OP = 0 keeps the plain outputs and the reset values during reset.
//
// SYNC_AT_RELEASE = 1 (the closed-loop transistor bench) makes the deposit at the release of
// the pin rst_n itself, not two clk edges later at the synchroniser's: the synchroniser's two
// flops are deposited high with the rest, so that with INJ_WAIT = 1 inj_en rises on the first
// clk edge after the release (the bench releases the reset just after a clk edge that it has
// seen, and so knows when the next one comes).  SYNC_AT_RELEASE = 0 waits for the
// synchroniser as the logic does.
module lock_preset #(
    parameter int PRESET_BANK = 16,
    parameter int PRESET_AMP  = 40,
    parameter int PRESET_INJ  = 48,
    parameter bit PRESET_QINJ = 1'b0,
    parameter int INJ_WAIT    = 8,
    parameter bit PRESET_AT_OP = 1'b0,
    parameter bit SYNC_AT_RELEASE = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb_early,
    input  logic       bb_late,
    input  logic       ref_tick,
    input  logic [1:0] osc_ph,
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
    output logic       qinj,
    output logic [5:0] qmon_code,
    output logic       qmon_swap,
    output logic       qmon_en,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       band_fail,
    output logic       spi_miso
);
    logic       c_bias_en, c_qinj;
    logic [5:0] c_amp_code, c_inj_code;
    logic [4:0] c_bank_code;

    iresclk_ctrl u_ctrl (
        .clk, .rst_n, .bb_early, .bb_late, .ref_tick, .osc_ph, .pk_high, .qmon_high,
        .spi_sclk, .spi_csn, .spi_mosi,
        .bias_en(c_bias_en), .amp_code(c_amp_code), .bank_code(c_bank_code),
        .inj_code(c_inj_code), .inj_en, .qinj(c_qinj), .qmon_code, .qmon_swap, .qmon_en,
        .lock, .lol, .lor, .band_fail, .spi_miso
    );

    localparam logic [5:0] MASK_AMP  = PRESET_AT_OP ? 6'(PRESET_AMP)  : 6'd0;
    localparam logic [4:0] MASK_BANK = PRESET_AT_OP ? 5'(PRESET_BANK) : 5'd0;
    localparam logic [5:0] MASK_INJ  = PRESET_AT_OP ? 6'(PRESET_INJ)  : 6'd0;
    assign bias_en   = c_bias_en ^ PRESET_AT_OP;
    assign amp_code  = c_amp_code ^ MASK_AMP;
    assign bank_code = c_bank_code ^ MASK_BANK;
    assign inj_code  = c_inj_code ^ MASK_INJ;
    assign qinj      = c_qinj ^ (PRESET_AT_OP & PRESET_QINJ);

    initial begin
        if (PRESET_AT_OP) begin
            force u_ctrl.u_bank.code = 5'(PRESET_BANK);
            force u_ctrl.u_amp.code  = 6'(PRESET_AMP);
            force u_ctrl.u_regs.inj_code  = 6'(PRESET_INJ);
            force u_ctrl.u_regs.qinj_cfg  = PRESET_QINJ;
            force u_ctrl.u_regs.qinj      = PRESET_QINJ;
        end
    end

    initial begin
        if (PRESET_BANK < 0 || PRESET_BANK > 31 || PRESET_AMP < 0 || PRESET_AMP > 63 ||
            PRESET_INJ < 0 || PRESET_INJ > 63 || INJ_WAIT < 1)
            $fatal(1, "lock_preset: preset out of range (bank %0d amp %0d inj %0d wait %0d)",
                   PRESET_BANK, PRESET_AMP, PRESET_INJ, INJ_WAIT);
        forever begin
            if (SYNC_AT_RELEASE) begin
                @(posedge rst_n);
                u_ctrl.rst_meta   = 1'b1;
                u_ctrl.rst_sync_n = 1'b1;
            end else begin
                @(posedge u_ctrl.rst_sync_n);
            end
            if (PRESET_AT_OP) begin
                release u_ctrl.u_bank.code;
                release u_ctrl.u_amp.code;
                release u_ctrl.u_regs.inj_code;
                release u_ctrl.u_regs.qinj_cfg;
                release u_ctrl.u_regs.qinj;
            end
            u_ctrl.u_seq.state  = u_ctrl.u_seq.WAIT_INJ;
            u_ctrl.u_seq.cnt    = INJ_WAIT;
            u_ctrl.u_bank.code  = PRESET_BANK;
            u_ctrl.u_amp.code   = PRESET_AMP;
            u_ctrl.u_regs.inj_code   = PRESET_INJ;
            u_ctrl.u_regs.qinj_cfg   = PRESET_QINJ;
            u_ctrl.u_regs.qinj       = PRESET_QINJ;
            #0;
            if (u_ctrl.u_seq.state !== u_ctrl.u_seq.WAIT_INJ || c_bank_code !== 5'(PRESET_BANK) ||
                c_amp_code !== 6'(PRESET_AMP) || c_inj_code !== 6'(PRESET_INJ) ||
                c_qinj !== PRESET_QINJ)
                $fatal(1, "lock_preset: deposit did not take");
            $display("lock_preset: deposited at %0.3f ns: WAIT_INJ cnt=%0d bank=%0d amp=%0d inj=%0d qinj=%0d",
                     $realtime, INJ_WAIT, PRESET_BANK, PRESET_AMP, PRESET_INJ, PRESET_QINJ);
        end
    end
endmodule
