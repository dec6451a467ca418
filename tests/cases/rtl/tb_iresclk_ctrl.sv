`timescale 1ns/1ps
// Bench of iresclk_ctrl (default parameters) closed around a behavioural model of the analog
// side, clk_ctl = 109.375 MHz:
//   amplitude   10 mV x amp_code against a 455 mV target; pk_high from a comparator flop;
//   frequency   free-running f(bank_code) = 7300 - 15 x bank_code MHz;
//   detector    a phase-frequency detector with a retiming flop: early when the oscillator is
//               faster than the reference (its sign under a frequency offset), with a fixed-seed
//               1-in-10 error while injection is off;
//   injection   with inj_en high and |f - fref| <= 20 MHz the oscillator locks 2 clk cycles
//               later and the decision then stays at the sign it had (constant phase).
// Cases: cold start to lock (bank code at the last "early" code, lock within 15 clk cycles =
// 30 comparison cycles of inj_en), the bank frozen while injection is on, loss of lock when the
// reference jumps out of the lock range to the other side, and references above and below
// the bank, for which band search must report failure with injection kept off.
module tb_iresclk_ctrl;
    `include "tb_check.svh"
    localparam real F0 = 7300.0, STEP = 15.0, LR = 20.0;
    logic rst_n;
    logic clk = 0;
    logic bb_early, bb_late, pk_high;
    logic bias_en, inj_en, qmon_swap, qmon_en, lock, lol, lor, band_fail, spi_miso;
    logic [5:0] amp_code, inj_code, qmon_code;
    logic [4:0] bank_code;
    real  fref = 7003.0;
    integer seed = 4242;

    iresclk_ctrl dut (
        .clk(clk), .rst_n(rst_n), .bb_early(bb_early), .bb_late(bb_late), .ref_tick(1'b0),
        .pk_high(pk_high), .qmon_high(1'b0), .spi_sclk(1'b0), .spi_csn(1'b1), .spi_mosi(1'b0),
        .bias_en(bias_en), .amp_code(amp_code), .bank_code(bank_code), .inj_code(inj_code),
        .inj_en(inj_en), .qmon_code(qmon_code), .qmon_swap(qmon_swap), .qmon_en(qmon_en),
        .lock(lock), .lol(lol), .lor(lor), .band_fail(band_fail), .spi_miso(spi_miso));

    always #4.571 clk = ~clk;

    // Analog-side model.
    bit  locked = 0, locked_sign = 0;
    int  inj_cycles = 0;
    real f_free;
    always @(posedge clk) begin
        bit e;
        f_free = F0 - STEP * bank_code;
        pk_high <= (10 * int'(amp_code) > 455);
        if (inj_en && (f_free - fref <= LR) && (fref - f_free <= LR)) begin
            inj_cycles++;
            if (!locked && inj_cycles >= 2) begin
                locked = 1;
                locked_sign = (f_free > fref);
            end
        end else begin
            inj_cycles = 0;
            locked = 0;
        end
        if (locked) e = locked_sign;
        else begin
            e = (f_free > fref);
            if (!inj_en && $unsigned($random(seed)) % 10 == 0) e = !e;
        end
        bb_early <= e;
        bb_late  <= !e;
    end

    // Bank freeze monitor.
    int moved_under_inj = 0;
    logic [4:0] code_before;
    logic inj_before;
    always @(posedge clk) begin
        code_before = bank_code;
        inj_before = inj_en;
        #1;
        if (rst_n && inj_before && bank_code !== code_before) moved_under_inj++;
    end

    `define WAIT_FOR(cond, limit, n) \
        n = 0; \
        while (!(cond) && n < limit) begin @(posedge clk); #2; n++; end

    `define RESET #1 rst_n = 1'b0; repeat (4) @(posedge clk); #1 rst_n = 1'b1;

    initial begin
        int n, n_lock, exp_c;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1 check(bias_en && amp_code == 40 && bank_code == 16 && inj_code == 32 && !inj_en,
                 "reset values: bias_en 1, amp 40, bank 16, inj 32, inj_en 0");
        #1 rst_n = 1'b1;

        // Cold start to lock.
        `WAIT_FOR(inj_en || band_fail, 5000, n)
        exp_c = 19;   // last code with f > 7003 MHz: 7015 MHz
        check(inj_en && !band_fail && bank_code == exp_c,
              $sformatf("cold start: inj_en after %0d cycles, bank code %0d (expected %0d)", n, bank_code, exp_c));
        check(amp_code == 45 || amp_code == 46, $sformatf("amplitude code %0d at the 455 mV target (45 or 46)", amp_code));
        `WAIT_FOR(lock, 100, n_lock)
        check(lock && n_lock <= 15,
              $sformatf("lock %0d clk cycles (%0d comparison cycles) after inj_en (at most 15)", n_lock, 2 * n_lock));
        $display("cold_start_clk_cycles_inj_to_lock = %0d", n_lock);
        repeat (300) @(posedge clk);
        #2 check(lock && !lol && bank_code == exp_c, "lock holds 300 cycles, no lol, bank code unchanged");

        // Loss of lock: the reference jumps above the oscillator, out of the lock range.
        fref = 7120.0;
        `WAIT_FOR(lol, 100, n)
        check(lol && !lock && n <= 8, $sformatf("reference jump out of lock range: lol after %0d cycles, lock low", n));
        repeat (50) @(posedge clk);
        #2 check(lol && !lock && inj_en, "lol sticky (injection left on; no restart yet)");
        check(moved_under_inj == 0, $sformatf("bank code moved on %0d edges with inj_en high (must be 0)", moved_under_inj));

        // Reference above the bank.
        fref = 7400.0;
        `RESET
        `WAIT_FOR(inj_en || band_fail, 5000, n)
        check(band_fail && !inj_en && bank_code == 0,
              $sformatf("fref 7400 MHz: band_fail after %0d cycles, code %0d, injection gated", n, bank_code));
        repeat (200) @(posedge clk);
        #2 check(band_fail && !inj_en && !lock, "band_fail holds, injection stays gated, no lock");
        $display("out_of_band_flagged = %0d", band_fail);

        // Reference below the bank.
        fref = 6700.0;
        `RESET
        `WAIT_FOR(inj_en || band_fail, 5000, n)
        check(band_fail && !inj_en && bank_code == 31,
              $sformatf("fref 6700 MHz: band_fail after %0d cycles, code %0d, injection gated", n, bank_code));

        // Unbuilt outputs stay 0.
        check(!lor && qmon_code == 0 && !qmon_swap && !qmon_en && !spi_miso, "unbuilt outputs tied to 0");
        finish_bench("tb_iresclk_ctrl");
    end
endmodule
