`timescale 1ns/1ps
// Reset test of iresclk_ctrl in Icarus (4-state): the output bits that are x or z, looked at
// on every clk cycle (at each falling edge, half a cycle after the rising one)
// (a) from the first rising edge with rst_n low to its release, every input but clk left
//     unknown (x): RST_CYCLES cycles;
// (b) from the release on, the inputs driven: RUN_CYCLES cycles (the bias wait of 128 and the
//     start of the amplitude state).
// Prints reset_unknown_outputs = N, the number of output bits (of 33) that were x or z on at
// least one of those cycles, which must be 0, and checks the reset values that start the
// oscillator.
module tb_reset;
    `include "tb_check.svh"
    localparam int RST_CYCLES = 4, RUN_CYCLES = 200;
    logic clk = 0;
    logic rst_n, bb_early, bb_late, ref_tick, pk_high, qmon_high, spi_sclk, spi_csn, spi_mosi;
    logic bias_en, inj_en, qinj, qmon_swap, qmon_en, lock, lol, lor, band_fail, spi_miso;
    logic [5:0] amp_code, inj_code, qmon_code;
    logic [4:0] bank_code;
    logic [1:0] osc_ph;
    wire  [32:0] outs = {bias_en, amp_code, bank_code, inj_code, inj_en, qinj, qmon_code, qmon_swap,
                         qmon_en, lock, lol, lor, band_fail, spi_miso};

    iresclk_ctrl dut (.*);

    always #4.571 clk = ~clk;

    function automatic logic [32:0] unknown_bits(input logic [32:0] v);
        logic [32:0] m;
        for (int i = 0; i < 33; i++) m[i] = (v[i] === 1'bx || v[i] === 1'bz);
        return m;
    endfunction

    function automatic int ones(input logic [32:0] m);
        int n = 0;
        for (int i = 0; i < 33; i++) if (m[i]) n++;
        return n;
    endfunction

    initial begin
        logic [32:0] seen_rst, seen_run;
        int bad_rst, bad_run;
        seen_rst = '0; seen_run = '0; bad_rst = 0; bad_run = 0;
        #1 rst_n = 1'b0;
        repeat (RST_CYCLES) begin
            @(posedge clk); @(negedge clk);
            if (unknown_bits(outs) != 0) bad_rst++;
            seen_rst |= unknown_bits(outs);
        end
        check(bad_rst == 0, $sformatf("during reset, inputs x, %0d cycles: %0d cycles with unknown output bits (bits %b)",
                                      RST_CYCLES, bad_rst, seen_rst));
        check(bias_en === 1'b1 && amp_code === 6'd28 && bank_code === 5'd16 && inj_code === 6'd48
              && inj_en === 1'b0 && qinj === 1'b0,
              "reset values start the oscillator: bias_en 1, amp 28, bank 16, inj 48, inj_en 0, qinj 0 (the base mode)");
        {bb_early, bb_late, ref_tick, pk_high, qmon_high, spi_sclk, spi_csn, spi_mosi} = 8'b01000010;
        osc_ph = 2'b00;
        #1 rst_n = 1'b1;
        for (int n = 0; n < RUN_CYCLES; n++) begin
            @(posedge clk); @(negedge clk);
            if (unknown_bits(outs) != 0) bad_run++;
            seen_run |= unknown_bits(outs);
            if (n % 2 == 1) ref_tick = !ref_tick;   // the reference running: a level change every 2 cycles
        end
        check(bad_run == 0, $sformatf("after release, inputs driven, %0d cycles: %0d cycles with unknown output bits (bits %b)",
                                      RUN_CYCLES, bad_run, seen_run));
        $display("reset_unknown_outputs = %0d", ones(seen_rst | seen_run));
        finish_bench("tb_reset");
    end
endmodule
