// ---------------------------------------------------------------------------
// nelo_ctrl.v    always-on word match, mode decode and status flags
// ---------------------------------------------------------------------------

module nelo_ctrl (word, load, enable, mode, sample,
                  match, mode_sel, ident, flag, flag_lc, flag_lci);
  input  [7:0] word;
  input        load;
  input        enable;
  input  [1:0] mode;
  input        sample;
  output       match;
  output [3:0] mode_sel;
  output [3:0] ident;
  output       flag;
  output       flag_lc;
  output       flag_lci;

  // match value, latched from word while load is high
  reg    [7:0] match_value;

  always @*
    if (load)
      match_value = word;

  assign match    = enable & (word == match_value);
  assign mode_sel = 4'b0001 << mode;
  assign ident    = 4'b1001;

  // sampled match, plain and LECTOR latch
  wire held, held_lc;

  nelo_dlhq_1      hold        (.D(match), .GATE(sample), .Q(held));
  nelo_dlhq_lc_1   hold_lc     (.D(match), .GATE(sample), .Q(held_lc));

  // flag in plain cells, buffered to the port
  wire flag_n, flag_int;

  nelo_nand2_1     flag_gate   (.A(held), .B(enable), .Y(flag_n));
  nelo_inv_1       flag_drive  (.A(flag_n), .Y(flag_int));
  nelo_buf_2       flag_buffer (.A(flag_int), .X(flag));

  // flag in LECTOR cells of both sizings
  wire flag_lc_n, flag_lci_n;

  nelo_nand2_lc_1  flag_gate_lc   (.A(held_lc), .B(enable), .Y(flag_lc_n));
  nelo_inv_lc_1    flag_drive_lc  (.A(flag_lc_n), .Y(flag_lc));
  nelo_nand2_lci_1 flag_gate_lci  (.A(held), .B(enable), .Y(flag_lci_n));
  nelo_inv_lci_1   flag_drive_lci (.A(flag_lci_n), .Y(flag_lci));

endmodule
