// ---------------------------------------------------------------------------
// central.v    inverter chain, NAND2 gates and latches of the central cells
// ---------------------------------------------------------------------------

module nelo_central (A, B, Y, Z, W, V, U, T, S, R);
  input  A, B;
  output Y, Z, W, V, U, T, S, R;

  wire   n01, n02, n03, n04, n05, n06, n07, n08, n09, n10,
         n11, n12, n13, n14, n15, n16, n17, n18, n19, n20,
         n21, n22, n23, n24, n25, n26, n27, n28, n29, n30, n31,
         m01, m03, m04, m06, m07,
         k01, k02, k03, k04, k05,
         q01, q02, q03, q04;

  // main chain; its NAND2 stages are spread along the rows because rows are
  // packed with whole taps, and only cells that are not a whole number of
  // taps wide (the NAND2, the LECTOR inverter and the latch) let a row
  // segment close
  nelo_inv_1    u01 (.A(A), .Y(n01));
  nelo_inv_lc_1 u02 (.A(n01), .Y(n02));
  nelo_nand2_1  u03 (.A(n02), .B(B), .Y(n03));
  nelo_inv_lc_1 u04 (.A(n03), .Y(n04));
  nelo_nand2_1  u05 (.A(n04), .B(B), .Y(n05));
  nelo_inv_lc_1 u06 (.A(n05), .Y(n06));
  nelo_nand2_1  u07 (.A(n06), .B(B), .Y(n07));
  nelo_inv_lc_1 u08 (.A(n07), .Y(n08));
  nelo_inv_1    u09 (.A(n08), .Y(n09));
  nelo_inv_lc_1 u10 (.A(n09), .Y(n10));
  nelo_nand2_1  u11 (.A(n10), .B(B), .Y(n11));
  nelo_inv_lc_1 u12 (.A(n11), .Y(n12));
  nelo_inv_1    u13 (.A(n12), .Y(n13));
  nelo_inv_lc_1 u14 (.A(n13), .Y(n14));
  nelo_nand2_1  u15 (.A(n14), .B(B), .Y(n15));
  nelo_inv_lc_1 u16 (.A(n15), .Y(n16));
  nelo_inv_1    u17 (.A(n16), .Y(n17));
  nelo_inv_lc_1 u18 (.A(n17), .Y(n18));
  nelo_nand2_1  u19 (.A(n18), .B(B), .Y(n19));
  nelo_inv_lc_1 u20 (.A(n19), .Y(n20));
  nelo_inv_1    u21 (.A(n20), .Y(n21));
  nelo_inv_lc_1 u22 (.A(n21), .Y(n22));
  nelo_nand2_1  u23 (.A(n22), .B(B), .Y(n23));
  nelo_inv_lc_1 u24 (.A(n23), .Y(n24));
  nelo_inv_1    u25 (.A(n24), .Y(n25));
  nelo_inv_lc_1 u26 (.A(n25), .Y(n26));
  nelo_nand2_1  u27 (.A(n26), .B(B), .Y(n27));
  nelo_inv_lc_1 u28 (.A(n27), .Y(n28));
  nelo_inv_1    u29 (.A(n28), .Y(n29));
  nelo_inv_lc_1 u30 (.A(n29), .Y(n30));
  nelo_nand2_1  u31 (.A(n30), .B(B), .Y(n31));
  nelo_inv_lc_1 u32 (.A(n31), .Y(Y));

  // branches
  nelo_inv_lc_1 b01 (.A(n10), .Y(m01));
  nelo_inv_1    b02 (.A(m01), .Y(Z));
  nelo_inv_1    b03 (.A(n20), .Y(m03));
  nelo_inv_lc_1 b04 (.A(n20), .Y(m04));
  nelo_inv_lc_1 b05 (.A(m03), .Y(W));
  nelo_inv_lc_1 b06 (.A(m04), .Y(m06));
  nelo_inv_lc_1 b07 (.A(m06), .Y(m07));
  nelo_nand2_1  b08 (.A(m07), .B(B), .Y(V));

  // NAND2 gates
  nelo_nand2_1     g01 (.A(n05), .B(B),   .Y(k01));
  nelo_nand2_lc_1  g02 (.A(k01), .B(n12), .Y(k02));
  nelo_nand2_lci_1 g03 (.A(n25), .B(k02), .Y(k03));
  nelo_inv_1       g04 (.A(k03), .Y(k04));
  nelo_inv_1       g05 (.A(k04), .Y(k05));
  nelo_inv_lci_1   g06 (.A(k05), .Y(U));
  nelo_inv_lc_1    g07 (.A(k02), .Y(T));

  // latch, open while n15 is high
  nelo_dlhq_1      l01 (.D(k04), .GATE(n15), .Q(q01));
  nelo_inv_lc_1    l02 (.A(q01), .Y(q02));
  nelo_inv_lc_1    l03 (.A(q02), .Y(S));

  // LECTOR latch on the same D and GATE
  nelo_dlhq_lc_1   l04 (.D(k04), .GATE(n15), .Q(q03));
  nelo_inv_lc_1    l05 (.A(q03), .Y(q04));
  nelo_inv_lc_1    l06 (.A(q04), .Y(R));

endmodule
