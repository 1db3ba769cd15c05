// llsc__o21ai_1: behavioural model with specify delays, written by views/verilog.py.
// Specify numbers: the tt Liberty's table entries at input slew 0.2 ns and load 0.01 pF (spec views.verilog_delay_point).
`timescale 1ns / 1ps
`celldefine
module llsc__o21ai_1 (
    A1, A2, B1,
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    Y
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    wire Y_fn;
    assign Y_fn = (~((((A1 | A2)) & B1)));
    buf (Y, Y_fn);
    specify
        (A1 -=> Y) = (0.49981, 0.22723);
        (A2 -=> Y) = (0.53661, 0.24124);
        (B1 -=> Y) = (0.2879, 0.24038);
    endspecify
endmodule
`endcelldefine
