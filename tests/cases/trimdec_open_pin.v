// -----------------------------------------------------------------------------
// trimdec_open_pin.v  A gate with input C left open
// -----------------------------------------------------------------------------

module unaref_trimdec(trim, pd, sel);
  input [4:0] trim;
  input pd;
  output [31:0] sel;
  sky130_fd_sc_hd__nand3b_1 _0_ (
    .A_N(trim[3]),
    .B(pd),
    .Y(sel[5])
  );
endmodule
