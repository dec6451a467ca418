`timescale 1ns/1ps
// Bench of the bench-only wrapper benches/cosim/lock_preset.sv with PRESET_AT_OP = 1: the
// outputs whose bits are 1 at the preset come out inverted, so every code output reads 0 from
// the first reset through the deposit (the analog nets, behind inverters for those bits, then
// never move before injection); the codes behind the mask equal the presets; injection
// rises INJ_WAIT clock cycles after the deposit; after injection the codes still hold.
module tb_lock_preset_op;
    `include "tb_check.svh"
    localparam int BANK = 11, AMP = 40, INJ = 32, WAIT = 1;
    logic clk = 0, rst_n = 1;
    logic bias_en, inj_en, qmon_swap, qmon_en, lock, lol, lor, band_fail, spi_miso;
    logic [5:0] amp_code, inj_code, qmon_code;
    logic [4:0] bank_code;
    int moved = 0, cycles_after_release = -1, inj_cycle = -1;

    lock_preset #(.PRESET_BANK(BANK), .PRESET_AMP(AMP), .PRESET_INJ(INJ), .INJ_WAIT(WAIT),
                  .PRESET_AT_OP(1'b1)) dut (
        .clk, .rst_n, .bb_early(1'b0), .bb_late(1'b0), .ref_tick(1'b0), .pk_high(1'b0),
        .qmon_high(1'b0), .spi_sclk(1'b0), .spi_csn(1'b1), .spi_mosi(1'b0),
        .bias_en, .amp_code, .bank_code, .inj_code, .inj_en, .qmon_code, .qmon_swap, .qmon_en,
        .lock, .lol, .lor, .band_fail, .spi_miso);

    always #4.571 clk = ~clk;

    // every change of a masked code output before injection counts as a move
    always @(bias_en or amp_code or bank_code or inj_code)
        if ($time > 0.05 && !inj_en && (bias_en !== 1'b0 || amp_code !== 6'd0 ||
                                         bank_code !== 5'd0 || inj_code !== 6'd0))
            moved++;

    always @(posedge clk) if (cycles_after_release >= 0) cycles_after_release++;
    always @(posedge inj_en) if (inj_cycle < 0) inj_cycle = cycles_after_release;

    initial begin
        #0.01 rst_n = 0;
        #1 rst_n = 1;
        @(posedge dut.u_ctrl.rst_sync_n);
        cycles_after_release = 0;
        repeat (6) @(posedge clk);
        #1;
        check(moved == 0, "no masked code output moves from reset to injection");
        check(inj_en === 1'b1, "injection is on");
        check(inj_cycle == WAIT, $sformatf("injection %0d cycles after the deposit (expected %0d)",
                                           inj_cycle, WAIT));
        check((bank_code ^ 5'(BANK)) == 5'(BANK) && bank_code == 5'd0, "bank output masked, code at preset");
        check(dut.c_bank_code == 5'(BANK), "bank code behind the mask equals the preset");
        check(dut.c_amp_code == 6'(AMP) && dut.c_inj_code == 6'(INJ), "amplitude and injection codes at preset");
        check(bias_en === 1'b0 && dut.c_bias_en === 1'b1, "bias_en inverted by the mask, bias on");
        finish_bench("tb_lock_preset_op");
    end
endmodule
