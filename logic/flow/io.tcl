# tester inputs on the left, enables to test_mux on the right
set_io_pin_constraint -pin_names {test_mode test_sel} -region left:*
set_io_pin_constraint -pin_names {en_det en_det_b en_copy en_copy_b} -region right:*
