// llsc__dlxz_1: behavioural model with specify delays, written by views/verilog.py.
// Specify numbers: the tt Liberty's table entries at input slew 0.2 ns and load 0.01 pF (spec views.verilog_delay_point).
`timescale 1ns / 1ps
`celldefine
module llsc__dlxz_1 (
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
        (D +=> Z) = (1.06507, 0.942);
        (posedge GATE => (Z +: D)) = (1.0638, 0.9515);
        (TE => Z) = (0.8979, 0.2019, 0.00732, 0.8979, 0.29014, 0.2019);
        $setuphold (negedge GATE, posedge D, 0.2771, -0.271973);
        $setuphold (negedge GATE, negedge D, 0.49292, -0.490967);
    endspecify
endmodule
`endcelldefine
