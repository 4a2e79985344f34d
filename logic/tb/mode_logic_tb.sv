// Self-checking bench of mode_logic, for the RTL and the gate-level netlist
`timescale 1ns / 1ps
`default_nettype none

module mode_logic_tb;

    localparam int SETTLE_NS = 10;

    logic test_mode;
    logic test_sel;
    wire  en_det;
    wire  en_det_b;
    wire  en_copy;
    wire  en_copy_b;

    int checks = 0;
    int failures = 0;

    mode_logic dut (
        .test_mode(test_mode),
        .test_sel(test_sel),
        .en_det(en_det),
        .en_det_b(en_det_b),
        .en_copy(en_copy),
        .en_copy_b(en_copy_b)
    );

    // Mode table: {test_mode, test_sel} to {en_det, en_copy}
    function automatic logic [1:0] expected_enables(input logic [1:0] mode);
        case (mode)
            2'b00:   return 2'b00;
            2'b01:   return 2'b00;
            2'b10:   return 2'b10;
            2'b11:   return 2'b01;
            default: return 2'bxx;
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL t=%0t test_mode=%b test_sel=%b: %s (en_det=%b en_det_b=%b en_copy=%b en_copy_b=%b)",
                 $time, test_mode, test_sel, what, en_det, en_det_b, en_copy, en_copy_b);
    endtask

    function automatic logic complementary(input logic enable, input logic enable_b);
        return (enable === 1'b1 && enable_b === 1'b0) || (enable === 1'b0 && enable_b === 1'b1);
    endfunction

    task automatic check_settled();
        logic [1:0] enables;
        enables = expected_enables({test_mode, test_sel});
        checks++;

        if (en_det !== enables[1])
            fail($sformatf("en_det should be %b", enables[1]));
        if (en_copy !== enables[0])
            fail($sformatf("en_copy should be %b", enables[0]));
        if (en_det_b !== !enables[1])
            fail($sformatf("en_det_b should be %b", !enables[1]));
        if (en_copy_b !== !enables[0])
            fail($sformatf("en_copy_b should be %b", !enables[0]));

        if (en_det === 1'b1 && en_copy === 1'b1)
            fail("both gates enabled");
        if (!complementary(en_det, en_det_b))
            fail("en_det and en_det_b not complementary");
        if (!complementary(en_copy, en_copy_b))
            fail("en_copy and en_copy_b not complementary");
    endtask

    task automatic apply(input logic [1:0] mode);
        {test_mode, test_sel} = mode;
        #SETTLE_NS;
        check_settled();
    endtask

    // every ordered pair of input states, a state to itself included
    initial begin
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                apply(2'(from));
                apply(2'(to));
            end
        end

        $display("mode_logic_tb: checks %0d failures %0d", checks, failures);
        $display("mode_logic_tb: end");
        $finish;
    end

    // A hung run stops here without its end line, so the driver fails it.
    initial begin
        #100000;
        $display("mode_logic_tb: watchdog");
        $fatal(1);
    end

endmodule

`default_nettype wire
