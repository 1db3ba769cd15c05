// llsc__buf_2: behavioural model with specify delays, written by views/verilog.py.
// Specify numbers: the tt Liberty's table entries at input slew 0.2 ns and load 0.01 pF (spec views.verilog_delay_point).
`timescale 1ns / 1ps
`celldefine
module llsc__buf_2 (
    A,
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    X
);
    input A;
    output X;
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
    wire X_fn;
    assign X_fn = A;
    buf (X, X_fn);
    specify
        (A +=> X) = (0.17661, 0.22236);
    endspecify
endmodule
`endcelldefine
