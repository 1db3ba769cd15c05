// llsc__tap_1: behavioural model with specify delays, written by views/verilog.py.
// No logic: supply ports only.
`timescale 1ns / 1ps
`celldefine
module llsc__tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
