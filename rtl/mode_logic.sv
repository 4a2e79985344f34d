// Decodes the test-pin mode into transmission-gate enables for test_mux
module mode_logic (
    input  logic test_mode,
    input  logic test_sel,
    output logic en_det,
    output logic en_det_b,
    output logic en_copy,
    output logic en_copy_b
);

    assign en_det    = test_mode & ~test_sel;
    assign en_copy   = test_mode & test_sel;
    assign en_det_b  = ~en_det;
    assign en_copy_b = ~en_copy;

endmodule
