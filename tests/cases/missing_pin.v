module mode_logic(test_mode, test_sel, en_det, en_det_b, en_copy, en_copy_b);
  input test_mode;
  input test_sel;
  output en_det;
  output en_det_b;
  output en_copy;
  output en_copy_b;
  sky130_fd_sc_hd__and2_2 _0_ (
    .A(test_mode),
    .B(test_sel),
    .X(en_copy)
  );
  sky130_fd_sc_hd__nand2_2 _1_ (
    .A(test_mode),
    .B(test_sel),
    .Y(en_copy_b)
  );
  sky130_fd_sc_hd__and2b_2 _2_ (
    .A_N(test_sel),
    .X(en_det)
  );
  sky130_fd_sc_hd__nand2b_2 _3_ (
    .A_N(test_sel),
    .B(test_mode),
    .Y(en_det_b)
  );
endmodule
