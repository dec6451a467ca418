`timescale 1ns/1ps
// Bench of regs: an SPI mode 0 master (sclk half period H = 40 ns, over 4 clk periods; edges
// at an odd phase against clk) drives 16-bit frames.  Checks: ID reads 0x71; each status bit
// reads back from its input; codes and the monitor's reading read back; INJ, OVR, OVR_BANK and
// OVR_AMP write and read back (unused bits 0) with their outputs; CTRL gives one-cycle pulses
// of restart and qmon_start and reads 0; a frame cut short after 12 bits writes nothing; an
// unknown address reads 0; miso is 0 from csn high to the 8th falling edge; the reset values;
// a frame under way as reset is released writes nothing, and the next one does.  CFG (0x0D):
// relock enable resets to 1 and the mode bit qinj to 0, both write and read back (bits 7..2
// read 0); the mode in use (output qinj, SEQ bit 3) follows CFG bit 1 while inj_en is low and
// holds while inj_en is high; RELOCKS (0x07) counts the relock pulses from 0 at reset and
// saturates at 255.
module tb_regs;
    `include "tb_check.svh"
    logic rst_n;
    logic clk = 0, sclk = 0, csn = 1, mosi = 0;
    logic miso;
    logic lock = 0, lol = 0, lor = 0, band_fail = 0, inj_en = 0, bias_en = 0;
    logic [2:0] seq_state = 0;
    logic [4:0] bank_code = 0;
    logic [5:0] amp_code = 0, qmon_code = 0;
    logic [6:0] qmon_reading = 0;
    logic qmon_busy = 0, qmon_done = 0, qmon_swap = 0, qmon_en = 0;
    logic restart, qmon_start, bank_ovr, amp_ovr;
    logic [4:0] ovr_bank;
    logic [5:0] ovr_amp, inj_code;
    logic relock = 0, relock_en, qinj;

    regs dut (.clk, .rst_n, .spi_sclk(sclk), .spi_csn(csn), .spi_mosi(mosi), .spi_miso(miso),
              .lock, .lol, .lor, .band_fail, .inj_en, .bias_en, .seq_state, .bank_code,
              .amp_code, .qmon_reading, .qmon_busy, .qmon_done, .qmon_code, .qmon_swap,
              .qmon_en, .relock, .restart, .qmon_start, .bank_ovr, .amp_ovr, .ovr_bank, .ovr_amp,
              .inj_code, .relock_en, .qinj);

    always #4.571 clk = ~clk;
    int n_restart = 0, n_qstart = 0, miso_high_outside = 0;
    bit in_data = 0;
    always @(posedge clk) begin
        if (restart) n_restart++;
        if (qmon_start) n_qstart++;
        if (miso && !in_data) miso_high_outside++;
    end

    localparam real H = 40.0;
    // One frame of nbits (16 for a whole one); returns the 8 bits read on rising edges 9..16.
    task automatic frame(input bit wr, input logic [6:0] addr, input logic [7:0] data,
                         output logic [7:0] rd, input int nbits = 16);
        logic [15:0] w;
        w = {wr, addr, data};
        rd = 0;
        #7.7 csn = 0;
        #(H);
        for (int i = 0; i < nbits; i++) begin
            mosi = w[15 - i];
            #(H) sclk = 1;
            if (i >= 8) rd = {rd[6:0], miso};
            #(H) sclk = 0;
            if (i == 7) in_data = 1;
        end
        #(H) csn = 1;
        in_data = 0;
        #(H);
    endtask

    task automatic rd_reg(input logic [6:0] a, output logic [7:0] v);
        frame(1'b0, a, 8'h00, v);
    endtask
    task automatic wr_reg(input logic [6:0] a, input logic [7:0] v);
        logic [7:0] dummy;
        frame(1'b1, a, v, dummy);
    endtask

    initial rst_n = 1'b0;
    initial begin
        logic [7:0] v;
        repeat (3) @(posedge clk);
        #1 rst_n = 1;
        check(inj_code == 6'd48 && ovr_bank == 5'd16 && ovr_amp == 6'd28 && !bank_ovr && !amp_ovr
              && !restart && !qmon_start && !miso, "reset values: INJ 48, OVR_BANK 16, OVR_AMP 28, no override, miso 0");
        repeat (3) @(posedge clk);
        rd_reg(7'h00, v);  check(v == 8'h71, $sformatf("ID reads 0x%02h (0x71)", v));
        rd_reg(7'h0D, v);
        check(relock_en && !qinj && v == 8'h01, $sformatf("CFG at reset: relock enable 1, qinj 0, reads 0x%02h (0x01)", v));
        rd_reg(7'h07, v);  check(v == 8'd0, $sformatf("RELOCKS at reset reads %0d (0)", v));
        wr_reg(7'h0D, 8'hFE); rd_reg(7'h0D, v);
        check(!relock_en && qinj && v == 8'h02, $sformatf("CFG write 0xfe: relock enable 0, qinj 1 (inj_en low), reads 0x%02h (0x02)", v));
        wr_reg(7'h0D, 8'hFF); rd_reg(7'h0D, v);
        check(relock_en && qinj && v == 8'h03, $sformatf("CFG write 0xff: relock enable 1, qinj 1, reads 0x%02h (0x03)", v));
        rd_reg(7'h02, v); check(v == 8'h08, $sformatf("SEQ bit 3: the mode in use, reads 0x%02h (0x08)", v));
        // The mode holds while injection is on, and takes the register's value once it is gated.
        inj_en = 1;
        wr_reg(7'h0D, 8'h01); rd_reg(7'h0D, v);
        check(qinj && v == 8'h01, $sformatf("CFG write 0x01 with inj_en high: reads 0x%02h (0x01), qinj held at 1 (%0b)", v, qinj));
        repeat (20) @(posedge clk);
        check(qinj, "qinj still held 20 cycles later with inj_en high");
        @(negedge clk) inj_en = 0;
        repeat (2) @(posedge clk);
        #1 check(!qinj, "qinj 0 once inj_en is low");
        rd_reg(7'h02, v); check(v == 8'h00, $sformatf("SEQ bit 3 clear: reads 0x%02h (0x00)", v));
        inj_en = 1;
        wr_reg(7'h0D, 8'h03);
        #1 check(!qinj, "CFG write 0x03 with inj_en high: qinj held at 0");
        @(negedge clk) inj_en = 0;
        repeat (2) @(posedge clk);
        #1 check(qinj, "qinj 1 once inj_en is low");
        wr_reg(7'h0D, 8'h01);
        repeat (2) @(posedge clk);
        #1 check(!qinj, "CFG write 0x01 with inj_en low: qinj 0");
        repeat (3) begin @(posedge clk); #1 relock = 1; @(posedge clk); #1 relock = 0; end
        rd_reg(7'h07, v);  check(v == 8'd3, $sformatf("RELOCKS after 3 relock pulses reads %0d (3)", v));
        #1 relock = 1; repeat (300) @(posedge clk); #1 relock = 0;
        rd_reg(7'h07, v);  check(v == 8'd255, $sformatf("RELOCKS saturates: reads %0d (255)", v));
        // Status bits one at a time.
        begin
            logic [7:0] st;
            int bad;
            bad = 0;
            for (int b = 0; b < 8; b++) begin
                {qmon_done, qmon_busy, bias_en, inj_en, band_fail, lor, lol, lock} = 8'(1 << b);
                rd_reg(7'h01, st);
                if (st != 8'(1 << b)) bad++;
            end
            check(bad == 0, $sformatf("STATUS: each of the 8 bits reads back alone (%0d wrong)", bad));
            {qmon_done, qmon_busy, bias_en, inj_en, band_fail, lor, lol, lock} = 8'b1010_0110;
            rd_reg(7'h01, st);
            check(st == 8'b1010_0110, $sformatf("STATUS 0x%02h (0xa6)", st));
        end
        seq_state = 3'd6; bank_code = 5'd21; amp_code = 6'd45; qmon_reading = 7'd77;
        qmon_code = 6'd33; qmon_swap = 1; qmon_en = 1;
        rd_reg(7'h02, v); check(v == 8'd6, $sformatf("SEQ reads %0d (6)", v));
        rd_reg(7'h03, v); check(v == 8'd21, $sformatf("BANK reads %0d (21)", v));
        rd_reg(7'h04, v); check(v == 8'd45, $sformatf("AMP reads %0d (45)", v));
        rd_reg(7'h05, v); check(v == 8'd77, $sformatf("QMON_READ reads %0d (77)", v));
        rd_reg(7'h06, v); check(v == 8'hE1, $sformatf("QMON reads 0x%02h (0xe1)", v));
        wr_reg(7'h0C, 8'hFF); rd_reg(7'h0C, v);
        check(inj_code == 6'd63 && v == 8'h3F, $sformatf("INJ write 0xff: inj_code %0d, reads 0x%02h", inj_code, v));
        wr_reg(7'h0C, 8'd5); rd_reg(7'h0C, v);
        check(inj_code == 6'd5 && v == 8'd5, $sformatf("INJ write 5: inj_code %0d, reads %0d", inj_code, v));
        wr_reg(7'h0A, 8'd27); wr_reg(7'h0B, 8'd50); wr_reg(7'h09, 8'hFF);
        rd_reg(7'h09, v);
        check(bank_ovr && amp_ovr && v == 8'h03, $sformatf("OVR write 0xff: both overrides, reads 0x%02h", v));
        rd_reg(7'h0A, v);
        check(ovr_bank == 5'd27 && v == 8'd27, "OVR_BANK 27");
        rd_reg(7'h0B, v);
        check(ovr_amp == 6'd50 && v == 8'd50, "OVR_AMP 50");
        wr_reg(7'h09, 8'h02);
        check(!bank_ovr && amp_ovr, "OVR write 0x02: amplitude override alone");
        wr_reg(7'h08, 8'h01);
        check(n_restart == 1 && n_qstart == 0, $sformatf("CTRL 0x01: %0d restart pulses of one cycle, %0d qmon_start", n_restart, n_qstart));
        wr_reg(7'h08, 8'h02);
        check(n_restart == 1 && n_qstart == 1, "CTRL 0x02: one qmon_start pulse");
        rd_reg(7'h08, v); check(v == 8'd0, "CTRL reads 0");
        frame(1'b1, 7'h0C, 8'd44, v, 12);
        check(inj_code == 6'd5, $sformatf("a frame of 12 bits writes nothing (inj_code %0d)", inj_code));
        rd_reg(7'h0C, v); check(v == 8'd5, "the next whole frame reads right after a short one");
        rd_reg(7'h55, v); check(v == 8'd0, "an unknown address reads 0");
        wr_reg(7'h00, 8'h00); rd_reg(7'h00, v); check(v == 8'h71, "ID ignores a write");
        check(miso_high_outside == 0, $sformatf("miso 0 between frames and in the command byte (%0d cycles high)", miso_high_outside));
        // A reset released with csn low, in a frame: its bits count for nothing (the frame guard
        // waits for csn high through the synchroniser); the next frame after csn high writes.
        begin
            logic [15:0] w;
            w = {1'b1, 7'h0C, 8'd21};
            #7.7 csn = 0;
            #(H) rst_n = 0;
            repeat (2) @(posedge clk);
            #1 rst_n = 1;
            for (int i = 0; i < 16; i++) begin
                mosi = w[15 - i];
                #(H) sclk = 1;
                #(H) sclk = 0;
            end
            #(H);
            check(inj_code == 6'd48, $sformatf("reset released in a frame: its write is ignored (inj_code %0d, 48)", inj_code));
            #(H) csn = 1;
            #(H);
            wr_reg(7'h0C, 8'd21);
            check(inj_code == 6'd21, $sformatf("after csn high: the next frame writes (inj_code %0d, 21)", inj_code));
        end
        finish_bench("tb_regs");
    end
endmodule
