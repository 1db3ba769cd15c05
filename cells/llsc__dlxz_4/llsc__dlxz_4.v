// llsc__dlxz_4: behavioural model with specify delays, written by views/verilog.py.
// Specify numbers: the tt Liberty's table entries at input slew 0.2 ns and load 0.01 pF (spec views.verilog_delay_point).
`timescale 1ns / 1ps
`celldefine
module llsc__dlxz_4 (
    D, GATE, TE,
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    Z
);
    input D;
    input GATE;
    input TE;
    output Z;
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
    reg IQ;
    always @(*) if (GATE) IQ = D;
    wire IQN;
    assign IQN = ~IQ;
    wire Z_fn;
    assign Z_fn = IQ;
    wire Z_en;
    assign Z_en = ~((~TE));
    bufif1 (Z, Z_fn, Z_en);
    specify
        (D +=> Z) = (0.48451, 1.0762);
        (posedge GATE => (Z +: D)) = (0.4838, 1.0847);
        (TE => Z) = (0.3181, 0.1019, 0.00663, 0.3181, 0.36367, 0.1019);
        $setuphold (negedge GATE, posedge D, 0.34375, -0.341797);
        $setuphold (negedge GATE, negedge D, 0.775391, -0.770264);
    endspecify
endmodule
`endcelldefine
