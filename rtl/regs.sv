`timescale 1ns/1ps
// regs: the SPI register block of iresclk (SPI mode 0 slave, clock clk_ctl = 109.375 MHz).
//
// Interface.  spi_csn, spi_sclk and spi_mosi are asynchronous to clk_ctl and each enters
// through a two-flop synchroniser; a third flop on sclk gives its edges, so that mosi is taken
// from the same synchronised sample as the rising sclk edge that it belongs to.  Mode 0
// (CPOL 0, CPHA 0): the master changes mosi after falling sclk edges and samples miso on
// rising ones; most significant bit first.  A frame is 16 bits with csn low:
//     bit 15      1 = write, 0 = read
//     bits 14..8  address (7 bits)
//     bits 7..0   write data (write), or ignored while the register's value comes on miso
// A read captures the register on the 8th rising edge (a snapshot) and shifts it out on miso
// from the 8th falling edge on, so the master reads it on rising edges 9 to 16.  A write
// takes effect on the 16th rising edge; a frame with fewer bits writes nothing, and bits after
// the 16th are ignored.  csn high ends a frame at any point.  miso is 0 outside the data
// bits (it is never high-impedance: the IP has one slave on its SPI pins).
// Timing (in clk_ctl periods T = 9.14 ns): the synchroniser and the edge flop take 2 to 3 T;
// miso changes at most 3 T after a falling sclk edge.  The master must keep sclk high and low
// for at least 4 T each (36.6 ns: sclk at most 13.6 MHz; 10 MHz is the working figure), csn
// low at least 4 T before the first rising edge and after the last falling edge, and high at
// least 4 T between frames.
//
// Register map (address: name, access, bits; reset values in brackets):
//   0x00  ID         R   [7:0] 0x71, a fixed identification value
//   0x01  STATUS     R   [0] lock  [1] lol  [2] lor  [3] band_fail  [4] inj_en  [5] bias_en
//                        [6] qmon_busy  [7] qmon_done
//   0x02  SEQ        R   [2:0] sequencer state (0 BIAS, 1 AMP, 2 BAND, 3 WAIT_INJ, 4 INJ,
//                        5 FAIL, 6 LOR)  [3] qinj, the mode in use (below, CFG bit 1)
//   0x03  BANK       R   [4:0] bank code in use
//   0x04  AMP        R   [5:0] amplitude code in use
//   0x05  QMON_READ  R   [6:0] the monitor's last reading (sum of its two 6-bit results)
//   0x06  QMON       R   [5:0] qmon_code  [6] qmon_swap  [7] qmon_en
//   0x07  RELOCKS    R   [7:0] relocks since reset (the sequencer's relock after a loss of
//                        lock), saturating at 255                  [0]
//   0x08  CTRL       W   [0] restart: the sequencer starts again from BIAS (clears lol, lor,
//                        band_fail)   [1] qmon_start: the monitor takes a reading.
//                        Both are one-cycle pulses; the register reads 0.
//   0x09  OVR        RW  [0] bank override  [1] amplitude override   [0, 0]
//   0x0A  OVR_BANK   RW  [4:0] bank code under override             [16]
//   0x0B  OVR_AMP    RW  [5:0] amplitude code under override        [28]
//   0x0C  INJ        RW  [5:0] inj_code, the injection strength     [48]
//   0x0D  CFG        RW  [0] relock enable: after a loss of lock that is not a loss of
//                        reference the sequencer gates injection, runs band search from
//                        the present code and enables injection again [1]
//                        [1] quadrature-injection mode (iresclk specification, section
//                        Modes): the incoming clock split into I and Q and injected into
//                        both tanks [0, the base mode]; bits [7:2] read 0
// The mode in use (the output qinj, read back in SEQ bit 3) follows CFG bit 1 only while
// injection is gated (inj_en low): a write while the loop is injected takes effect at the
// next band search (a restart, or a relock), so that the Q tank's injection never switches
// on or off under a running lock, where the step in the Q tank's drive would pull the
// locked phases and lock_det could read it as a beat.  Band search, the amplitude loop and
// lock detection work in the mode as in the base mode; only the analog side's Q injection
// pair (enabled by inj_en AND qinj) differs.
// Other addresses read 0 and ignore writes; unused bits read 0.
// An override does not bypass the rules of the loops: the bank code moves only in band
// search and the amplitude code only in the amplitude loop's state (injection gated in
// both), and under loss of reference both codes stay frozen (dlf_bank, dlf_amp).
module regs #(
    parameter logic [7:0] ID = 8'h71
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       spi_sclk,
    input  logic       spi_csn,
    input  logic       spi_mosi,
    output logic       spi_miso,
    // status
    input  logic       lock,
    input  logic       lol,
    input  logic       lor,
    input  logic       band_fail,
    input  logic       inj_en,
    input  logic       bias_en,
    input  logic [2:0] seq_state,
    input  logic [4:0] bank_code,
    input  logic [5:0] amp_code,
    input  logic [6:0] qmon_reading,
    input  logic       qmon_busy,
    input  logic       qmon_done,
    input  logic [5:0] qmon_code,
    input  logic       qmon_swap,
    input  logic       qmon_en,
    input  logic       relock,      // one-cycle pulse: the sequencer starts a relock
    // control
    output logic       restart,     // one-cycle pulse
    output logic       qmon_start,  // one-cycle pulse
    output logic       bank_ovr,
    output logic       amp_ovr,
    output logic [4:0] ovr_bank,
    output logic [5:0] ovr_amp,
    output logic [5:0] inj_code,
    output logic       relock_en,
    output logic       qinj         // the mode in use (CFG bit 1, taken while inj_en is low)
);
    localparam logic [6:0] A_ID = 7'h00, A_STATUS = 7'h01, A_SEQ = 7'h02, A_BANK = 7'h03,
                           A_AMP = 7'h04, A_QREAD = 7'h05, A_QMON = 7'h06, A_RELOCKS = 7'h07,
                           A_CTRL = 7'h08, A_OVR = 7'h09, A_OVR_BANK = 7'h0A, A_OVR_AMP = 7'h0B,
                           A_INJ = 7'h0C, A_CFG = 7'h0D;

    // Synchronisers.
    logic [1:0] sclk_s, csn_s, mosi_s;
    logic       sclk_d;
    logic       sclk_rise, sclk_fall, active;

    assign sclk_rise = active && sclk_s[1] && !sclk_d;
    assign sclk_fall = active && !sclk_s[1] && sclk_d;
    assign active    = !csn_s[1];

    logic [4:0]  nbit;     // rising edges in this frame (saturates at 17)
    logic [14:0] sh;       // bits received so far
    logic [7:0]  tx;       // read data being shifted out
    logic        in_frame; // nbit counts from a csn falling edge seen with the synchroniser full:
                           // low from reset until csn reads high in a real sample, so that a
                           // frame already under way when reset is released counts for nothing
    logic [1:0]  fill;     // synchroniser samples taken since reset (saturates at 2)
    logic [7:0]  nrelock;  // relocks since reset (saturates at 255)
    logic        qinj_cfg; // CFG bit 1: the mode asked for

    // The read multiplexer.
    logic [7:0] rdata;
    logic [6:0] raddr;
    assign raddr = {sh[5:0], mosi_s[1]};   // the address as the 8th bit comes in
    always_comb begin
        case (raddr)
            A_ID:       rdata = ID;
            A_STATUS:   rdata = {qmon_done, qmon_busy, bias_en, inj_en, band_fail, lor, lol, lock};
            A_SEQ:      rdata = {4'd0, qinj, seq_state};
            A_BANK:     rdata = {3'd0, bank_code};
            A_AMP:      rdata = {2'd0, amp_code};
            A_QREAD:    rdata = {1'b0, qmon_reading};
            A_QMON:     rdata = {qmon_en, qmon_swap, qmon_code};
            A_RELOCKS:  rdata = nrelock;
            A_OVR:      rdata = {6'd0, amp_ovr, bank_ovr};
            A_OVR_BANK: rdata = {3'd0, ovr_bank};
            A_OVR_AMP:  rdata = {2'd0, ovr_amp};
            A_INJ:      rdata = {2'd0, inj_code};
            A_CFG:      rdata = {6'd0, qinj_cfg, relock_en};
            default:    rdata = 8'd0;
        endcase
    end

    // The write as the 16th bit comes in.
    logic       wr_now;
    logic [6:0] waddr;
    logic [7:0] wdata;
    assign wr_now = sclk_rise && in_frame && (nbit == 5'd15) && sh[14];
    assign waddr  = sh[13:7];
    assign wdata  = {sh[6:0], mosi_s[1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_s     <= 2'b00;
            csn_s      <= 2'b11;
            mosi_s     <= 2'b00;
            sclk_d     <= 1'b0;
            nbit       <= 5'd0;
            sh         <= '0;
            tx         <= 8'd0;
            in_frame   <= 1'b0;
            fill       <= 2'd0;
            spi_miso   <= 1'b0;
            restart    <= 1'b0;
            qmon_start <= 1'b0;
            bank_ovr   <= 1'b0;
            amp_ovr    <= 1'b0;
            ovr_bank   <= 5'd16;
            ovr_amp    <= 6'd28;
            inj_code   <= 6'd48;
            relock_en  <= 1'b1;
            qinj_cfg   <= 1'b0;
            qinj       <= 1'b0;
            nrelock    <= 8'd0;
        end else begin
            if (!inj_en) qinj <= qinj_cfg;
            if (relock && nrelock != 8'd255) nrelock <= nrelock + 8'd1;
            sclk_s  <= {sclk_s[0], spi_sclk};
            csn_s   <= {csn_s[0], spi_csn};
            mosi_s  <= {mosi_s[0], spi_mosi};
            sclk_d  <= sclk_s[1];
            if (fill != 2'd2) fill <= fill + 2'd1;
            restart    <= 1'b0;
            qmon_start <= 1'b0;

            if (!active) begin
                nbit     <= 5'd0;
                sh       <= '0;
                tx       <= 8'd0;
                spi_miso <= 1'b0;
                // csn high: the next frame starts from bit 0, once csn_s holds real samples
                // (its reset value is not one)
                in_frame <= (fill == 2'd2);
            end else begin
                if (sclk_rise && in_frame) begin
                    if (nbit != 5'd17) nbit <= nbit + 5'd1;
                    sh <= {sh[13:0], mosi_s[1]};
                    if (nbit == 5'd7) tx <= rdata;          // the 8th bit: address complete
                end
                if (sclk_fall && in_frame) begin
                    if (nbit >= 5'd8 && nbit <= 5'd15) begin
                        spi_miso <= tx[7];
                        tx       <= {tx[6:0], 1'b0};
                    end else begin
                        spi_miso <= 1'b0;
                    end
                end
            end

            if (wr_now) begin
                case (waddr)
                    A_CTRL: begin
                        restart    <= wdata[0];
                        qmon_start <= wdata[1];
                    end
                    A_OVR:      {amp_ovr, bank_ovr} <= wdata[1:0];
                    A_OVR_BANK: ovr_bank <= wdata[4:0];
                    A_OVR_AMP:  ovr_amp  <= wdata[5:0];
                    A_INJ:      inj_code <= wdata[5:0];
                    A_CFG:      {qinj_cfg, relock_en} <= wdata[1:0];
                    default: ;
                endcase
            end
        end
    end
endmodule
