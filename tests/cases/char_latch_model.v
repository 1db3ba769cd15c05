// Test input written by the project for tests/test_char_functional.py: a behavioural model of the weak latch
// (transparent-high D latch, Z = stored value when TE=1, high impedance when TE=0), pins in the spec's order.
// The test copies it into a repository copy as cells/llsc__dlxz_1/llsc__dlxz_1.v; it is not the product's model.
module llsc__dlxz_1 (D, GATE, TE, VGND, VNB, VPB, VPWR, Z);
  input D, GATE, TE;
  inout VGND, VNB, VPB, VPWR;
  output Z;
  reg iq;
  always @(D or GATE) if (GATE) iq = D;
  assign Z = TE ? iq : 1'bz;
endmodule
