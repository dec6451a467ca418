`timescale 1ns/1ps
// tb_amp_walk: the logic's amplitude loop against a comparator that trips at a set code.
// iresclk_ctrl from reset, with pk_high = (amp_code >= THRESHOLD) (THRESHOLD = 64: never high),
// ref_tick toggling every two clk cycles as the reference chain makes it, the detector late
// (band search then walks down and fails, which holds every code). Prints the amplitude code
// held after the sequencer has left its amplitude state:
//   held_amp_code = N
// Used by tests/test_amp_loop.py to keep benches/amp_loop.py equal to the RTL.
module tb_amp_walk;
    parameter int THRESHOLD = 64;
    logic clk = 0;
    logic rst_n = 0;
    logic bb_early = 0, bb_late = 1, ref_tick = 0, qmon_high = 0;
    logic [1:0] osc_ph = 2'b00;
    logic spi_sclk = 0, spi_csn = 1, spi_mosi = 0;
    logic bias_en, inj_en, qinj, qmon_swap, qmon_en, lock, lol, lor, band_fail, spi_miso;
    logic [5:0] amp_code, inj_code, qmon_code;
    logic [4:0] bank_code;
    logic pk_high;
    assign pk_high = (int'(amp_code) >= THRESHOLD);

    iresclk_ctrl dut (.*);

    always #4.571 clk = ~clk;
    always @(posedge clk) begin : tick
        static int n = 0;
        n = n + 1;
        if (n % 2 == 0) ref_tick <= ~ref_tick;
    end

    initial begin
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        // bias wait (128) + the amplitude state's longest stay (2048) + margin
        repeat (2600) @(posedge clk);
        $display("held_amp_code = %0d", amp_code);
        $finish;
    end
endmodule
