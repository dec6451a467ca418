`timescale 1ns/1ps
// lock_preset: BENCH-ONLY wrapper (not product logic) around iresclk_ctrl, with its ports.
//
// A closed-loop transistor bench cannot afford the whole start-up (bias wait, amplitude
// loop, band search: tens of microseconds).  Right after the reset synchroniser releases,
// this wrapper deposits (hierarchical blocking assignments, the digital analogue of .ic):
//   - the sequencer into WAIT_INJ with its down-counter at INJ_WAIT,
//   - the bank code at PRESET_BANK, the amplitude code at PRESET_AMP,
//   - the injection code at PRESET_INJ,
// so that inj_en rises INJ_WAIT clk cycles after the release (INJ_WAIT >= 1), with the codes
// preset; from there on the logic runs unchanged (lock_det, the bank freeze).  The deposit
// happens again at every release of reset.  The values are checked after the deposit and a
// mismatch stops the simulation with $fatal.  The bench must hold rst_n low at the start (as
// iresclk_ctrl itself needs) and release it once; clk must run during the reset.
module lock_preset #(
    parameter int PRESET_BANK = 16,
    parameter int PRESET_AMP  = 40,
    parameter int PRESET_INJ  = 32,
    parameter int INJ_WAIT    = 8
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
    iresclk_ctrl u_ctrl (.*);

    initial begin
        if (PRESET_BANK < 0 || PRESET_BANK > 31 || PRESET_AMP < 0 || PRESET_AMP > 63 ||
            PRESET_INJ < 0 || PRESET_INJ > 63 || INJ_WAIT < 1)
            $fatal(1, "lock_preset: preset out of range (bank %0d amp %0d inj %0d wait %0d)",
                   PRESET_BANK, PRESET_AMP, PRESET_INJ, INJ_WAIT);
        forever begin
            @(posedge u_ctrl.rst_sync_n);
            u_ctrl.u_seq.state  = u_ctrl.u_seq.WAIT_INJ;
            u_ctrl.u_seq.cnt    = INJ_WAIT;
            u_ctrl.u_bank.code  = PRESET_BANK;
            u_ctrl.u_amp.code   = PRESET_AMP;
            u_ctrl.inj_code_q   = PRESET_INJ;
            #0;
            if (u_ctrl.u_seq.state !== u_ctrl.u_seq.WAIT_INJ || bank_code !== 5'(PRESET_BANK) ||
                amp_code !== 6'(PRESET_AMP) || inj_code !== 6'(PRESET_INJ))
                $fatal(1, "lock_preset: deposit did not take");
            $display("lock_preset: deposited at %0.3f ns: WAIT_INJ cnt=%0d bank=%0d amp=%0d inj=%0d",
                     $realtime, INJ_WAIT, PRESET_BANK, PRESET_AMP, PRESET_INJ);
        end
    end
endmodule
