`timescale 1ns/1ps
// qmon_ctrl_inv: BENCH-ONLY wrapper (not product logic) around rtl/qmon_ctrl.sv for the monitor
// bench (benches/monitor.py).
//
// The routed logic drives each output that reaches an analog block through a kit
// sg13g2_buf_1 (the flow's port buffer; benches/loop.py puts one on each code net). That
// cell is two inverters: a first stage (NMOS 0.55 um, PMOS 0.84 um) and an output stage
// whose devices are those of sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um). The
// monitor bench keeps the output stage, as a kit sg13g2_inv_1 on the logic's rail, and takes
// the first stage's output from here: the three outputs that reach the analog blocks
// (qmon_code, qmon_swap, qmon_en) inverted, as benches/cosim/lock_preset.sv inverts the bits
// that the lock bench drives through inverters. Half the devices of a buffer a net, for the
// bench's cost; what the analog side sees (the cell that drives it, its supply, its edges) is
// the output stage's.
// busy, done and reading are not inverted (the bench reads them, no block does).
module qmon_ctrl_inv #(
    parameter int SETTLE      = 4,
    parameter int SETTLE_SWAP = SETTLE
) (
    input  logic       clk, rst_n,
    input  logic       start,
    input  logic       qmon_high,
    output logic [5:0] qmon_code_n,   // NOT qmon_code
    output logic       qmon_swap_n,   // NOT qmon_swap
    output logic       qmon_en_n,     // NOT qmon_en
    output logic       busy,
    output logic       done,
    output logic [6:0] reading
);
    logic [5:0] code;
    logic       swap, en;
    qmon_ctrl #(.SETTLE(SETTLE), .SETTLE_SWAP(SETTLE_SWAP)) u_ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .qmon_high(qmon_high),
        .qmon_code(code), .qmon_swap(swap), .qmon_en(en),
        .busy(busy), .done(done), .reading(reading));
    assign qmon_code_n = ~code;
    assign qmon_swap_n = ~swap;
    assign qmon_en_n   = ~en;
endmodule
