// Reset test of the gate-level mode_logic: outputs left unknown after reset
`timescale 1ns / 1ps
`default_nettype none

module mode_logic_reset_tb;

    localparam int SETTLE_NS = 10;

    logic test_mode = 1'bx;
    logic test_sel = 1'bx;
    wire  en_det;
    wire  en_det_b;
    wire  en_copy;
    wire  en_copy_b;

    mode_logic dut (
        .test_mode(test_mode),
        .test_sel(test_sel),
        .en_det(en_det),
        .en_det_b(en_det_b),
        .en_copy(en_copy),
        .en_copy_b(en_copy_b)
    );

    // Icarus 13 reports $isunknown of a concatenation as 1 even when every bit is known,
    // so each output is compared with 0 and 1 on its own.
    function automatic int count_unknown();
        logic [3:0] outputs;
        int count = 0;
        outputs = {en_det, en_det_b, en_copy, en_copy_b};
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        return count;
    endfunction

    initial begin
        #SETTLE_NS;
        $display("mode_logic_reset_tb: before reset unknown %0d", count_unknown());

        // tester's reset state: test mode off, test_sel left floating
        test_mode = 1'b0;
        #SETTLE_NS;
        $display("mode_logic_reset_tb: after reset en_det=%b en_det_b=%b en_copy=%b en_copy_b=%b",
                 en_det, en_det_b, en_copy, en_copy_b);
        $display("mode_logic_reset_tb: after reset unknown %0d", count_unknown());
        $display("mode_logic_reset_tb: end");
        $finish;
    end

endmodule

`default_nettype wire
