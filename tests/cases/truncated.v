module mode_logic(test_mode, test_sel, en_det, en_det_b, en_copy, en_copy_b);
  input test_mode;
  input test_sel;
  output en_det;
  output en_det_b;
  output en_copy;
  output en_copy_b;
  sky130_fd_sc_hd__and2_2 _0_ (
    .A(test_mode),
