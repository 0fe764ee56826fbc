// -----------------------------------------------------------------------------
// trimdec_unknown_cell.v  A gate that the kit does not have
// -----------------------------------------------------------------------------

module unaref_trimdec(trim, pd, sel);
  input [4:0] trim;
  input pd;
  output [31:0] sel;
  sky130_fd_sc_hd__nand3b_7 _0_ (
    .A_N(trim[3]),
    .B(pd),
    .C(trim[1]),
    .Y(sel[5])
  );
endmodule
