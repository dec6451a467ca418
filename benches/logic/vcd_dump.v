`timescale 1ns/1ps
// A second top level for the logic bench's gate-level run (benches/logic/bench.py --gate):
// dumps every net of iresclk_ctrl to the VCD file named by +vcd=FILE, for the flow's power
// figure (flow/sta.tcl reads it with read_vcd). It drives nothing.
module iresclk_vcd;
    reg [8*1024-1:0] path;
    initial begin
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, iresclk_ctrl);
        end
    end
endmodule
