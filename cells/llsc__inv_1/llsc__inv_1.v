// llsc__inv_1: behavioural model with specify delays, written by views/verilog.py.
// Specify numbers: the tt Liberty's table entries at input slew 0.2 ns and load 0.01 pF (spec views.verilog_delay_point).
`timescale 1ns / 1ps
`celldefine
module llsc__inv_1 (
    A,
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    Y
);
    input A;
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
    assign Y_fn = (~A);
    buf (Y, Y_fn);
    specify
        (A -=> Y) = (0.26182, 0.15719);
    endspecify
endmodule
`endcelldefine
