`timescale 1ns/1ps
// tb_starts: BENCH-ONLY replay of many seeded starts of the plant into the logic (the logic
// bench's start counts, benches/logic/starts.py).  Once injection is on with the codes held,
// the plant (model/plant.py) no longer depends on the logic's outputs, so its inputs to the
// logic can be made ahead, one row a clk_ctl cycle, and played here into iresclk_ctrl
// (through benches/cosim/lock_preset.sv, which deposits the sequencer in WAIT_INJ at each
// release of reset: inj_en rises INJ_WAIT cycles later, with the codes as the plant has them).
//
// +rows=FILE: NRUN runs of L rows, one hex byte a row: [1:0] osc_ph, [2] bb_early, [3] bb_late,
// [4] ref_tick.  Each run: rst_n low for 3 cycles, then rows 0..L-1 played at the falling
// edges after release (row j at the j-th falling edge), where the plant's rows PRE.. are the
// ones with injection on: inj_en must read 1 exactly from row PRE on, up to lol, after which
// the relock gates it (a mismatch is counted and printed; the Python side then fails the run).  Prints a line a run:
//   run I inj_ok B lock_first R lock_rows N lol_first R lock_last B
// (rows counted from the first one with inj_en high, -1 for never; lock_last the flag on the
// last row).
module tb_starts;
    parameter int NRUN = 1;
    parameter int L = 40;
    parameter int PRE = 4;
    parameter int INJ_WAIT = 3;
    parameter int BANK = 13;
    parameter int AMP = 29;

    logic clk = 0, rst_n = 0;
    logic bb_early = 0, bb_late = 1, ref_tick = 0, pk_high = 0, qmon_high = 0;
    logic [1:0] osc_ph = 2'b00;
    logic bias_en, inj_en, qmon_swap, qmon_en, lock, lol, lor, band_fail, spi_miso;
    logic [5:0] amp_code, inj_code, qmon_code;
    logic [4:0] bank_code;
    logic [7:0] rows [NRUN * L];
    string file;

    lock_preset #(.PRESET_BANK(BANK), .PRESET_AMP(AMP), .PRESET_INJ(48), .INJ_WAIT(INJ_WAIT),
                  .PRESET_AT_OP(1'b0), .SYNC_AT_RELEASE(1'b0)) u (
        .clk, .rst_n, .bb_early, .bb_late, .ref_tick, .osc_ph, .pk_high, .qmon_high,
        .spi_sclk(1'b0), .spi_csn(1'b1), .spi_mosi(1'b0),
        .bias_en, .amp_code, .bank_code, .inj_code, .inj_en, .qmon_code, .qmon_swap, .qmon_en,
        .lock, .lol, .lor, .band_fail, .spi_miso);

    always #4.571 clk = ~clk;

    initial begin
        if (!$value$plusargs("rows=%s", file)) $fatal(1, "tb_starts: no +rows=FILE");
        $readmemh(file, rows);
        for (int r = 0; r < NRUN; r++) begin
            int lock_first, lock_rows, lol_first, bad;
            logic [7:0] v;
            rst_n = 0;
            repeat (3) @(negedge clk);
            rst_n = 1;
            lock_first = -1; lock_rows = 0; lol_first = -1; bad = 0;
            for (int j = 0; j < L; j++) begin
                @(negedge clk);
                // (after lol the sequencer's relock gates injection: the rows end there)
                if (lol_first < 0 && inj_en !== (j >= PRE)) bad++;
                if (j >= PRE) begin
                    if (lock === 1'b1) begin
                        lock_rows++;
                        if (lock_first < 0) lock_first = j - PRE;
                    end
                    if (lol === 1'b1 && lol_first < 0) lol_first = j - PRE;
                end
                v = rows[r * L + j];
                if (^v === 1'bx) $fatal(1, "tb_starts: row %0d of run %0d unknown", j, r);
                osc_ph   = v[1:0];
                bb_early = v[2];
                bb_late  = v[3];
                ref_tick = v[4];
            end
            $display("run %0d inj_ok %0d lock_first %0d lock_rows %0d lol_first %0d lock_last %0d",
                     r, bad == 0, lock_first, lock_rows, lol_first, lock === 1'b1);
        end
        $display("tb_starts done %0d", NRUN);
        $finish;
    end
endmodule
