// ---------------------------------------------------------------------------
// flow_small_rtl.v    small block with hand-placed LECTOR cells
// ---------------------------------------------------------------------------

module flow_small (a, b, gate, y, z, q, x, one);
  input  a, b, gate;
  output y, z, q, x, one;

  wire held;

  assign y   = ~(a & b);
  assign one = 1'b1;

  // hand-placed cells
  nelo_dlhq_lc_1   hold    (.D(a), .GATE(gate), .Q(held));
  nelo_nand2_lci_1 combine (.A(held), .B(b), .Y(z));
  nelo_inv_lc_1    drive   (.A(held), .Y(q));
  nelo_buf_2       repeat_held (.A(held), .X(x));

endmodule
