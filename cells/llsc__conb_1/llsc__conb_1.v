// llsc__conb_1: behavioural model with specify delays, written by views/verilog.py.
// The tt Liberty holds no timing arc for this cell: no specify block.
`timescale 1ns / 1ps
`celldefine
module llsc__conb_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    HI, LO
);
    output HI;
    output LO;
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
    wire HI_fn;
    assign HI_fn = 1'b1;
    buf (HI, HI_fn);
    wire LO_fn;
    assign LO_fn = 1'b0;
    buf (LO, LO_fn);
endmodule
`endcelldefine
