// Self-checking testbench of two chained trim registers against a reference model.
`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam integer SEED = 1;
    localparam integer SHOWN_MISMATCHES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic shift_en = 1'b0;
    logic shift_in = 1'b0;
    logic chain;            // first register's shift_out into the second
    logic last_out;
    logic [5:0] first_code;
    logic [5:0] second_code;

    integer first_expected;
    integer second_expected;
    integer checks = 0;
    integer failures = 0;
    integer seed = SEED;
    integer previous;
    integer value;
    integer length;
    integer i;
    integer j;

    trim_ctrl first (
        .clk(clk), .rst_n(rst_n), .shift_en(shift_en), .shift_in(shift_in),
        .shift_out(chain), .code(first_code)
    );

    trim_ctrl second (
        .clk(clk), .rst_n(rst_n), .shift_en(shift_en), .shift_in(chain),
        .shift_out(last_out), .code(second_code)
    );

    // CHECKS
    task automatic check_value(input string what, input logic [5:0] seen, input integer expected);
        checks = checks + 1;
        if (seen !== expected[5:0]) begin
            failures = failures + 1;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch at %0t: %s reads %b, expected %b", $realtime, what, seen, expected[5:0]);
        end
    endtask

    task automatic check_bit(input string what, input logic seen, input integer expected);
        checks = checks + 1;
        if (seen !== expected[0]) begin
            failures = failures + 1;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch at %0t: %s reads %b, expected %b", $realtime, what, seen, expected[0]);
        end
    endtask

    task automatic check_model;
        check_value("first code", first_code, first_expected);
        check_bit("first shift_out", chain, first_expected / 32);
        check_value("second code", second_code, second_expected);
        check_bit("second shift_out", last_out, second_expected / 32);
    endtask

    // REFERENCE MODEL
    // Each enabled edge doubles the held value and adds the new bit, so the first bit of six ends as the
    // sign. The second register takes the first one's sign from before the edge.
    task automatic model_shift(input integer bit_in);
        second_expected = (2 * second_expected + first_expected / 32) % 64;
        first_expected = (2 * first_expected + bit_in) % 64;
    endtask

    task automatic model_reset;
        first_expected = 0;
        second_expected = 0;
    endtask

    // ONE CLOCK PERIOD
    // Inputs change with the clock low, a quarter period before the rising edge, and the outputs are read
    // a quarter period after it.
    task automatic cycle(input logic enable, input logic data);
        shift_en = enable;
        shift_in = data;
        #(PERIOD / 4) clk = 1'b1;
        if (enable === 1'b1 && rst_n === 1'b1)
            model_shift(data);
        #(PERIOD / 4) check_model();
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 4);
    endtask

    task automatic load(input integer code);
        for (int k = 5; k >= 0; k--)
            cycle(1'b1, code[k]);
        shift_en = 1'b0;
        check_value("loaded code", first_code, code);
    endtask

    task automatic reset_pulse;
        #(PERIOD / 8) rst_n = 1'b0;
        model_reset();
        #1 check_model();
        #(PERIOD / 8) rst_n = 1'b1;
        #(PERIOD / 4);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        model_reset();
        reset_pulse();
        check_model();

        // ALL CODES MSB FIRST
        for (value = 0; value < 64; value++) begin
            load(value);
            if (value > 0)
                check_value("chained code", second_code, value - 1);
        end

        // HOLD WITH SHIFT_EN LOW
        for (i = 0; i < 8; i++) begin
            value = $unsigned($random(seed)) % 64;
            load(value);
            for (j = 0; j < 16; j++)
                cycle(1'b0, j[0] ^ $random(seed));
            check_value("held code", first_code, value);
        end

        // RESET DURING A LOAD
        // rst_n falls a quarter period after a rising edge, with the clock high, and the outputs are read
        // 1 ns later, long before the next edge. Edges keep coming with shift_en high while rst_n is low.
        for (length = 1; length <= 5; length++) begin
            value = $unsigned($random(seed)) % 64;
            load(value);
            value = $unsigned($random(seed)) % 64;
            for (i = 5; i > 5 - length; i--)
                cycle(1'b1, value[i]);
            shift_en = 1'b1;
            shift_in = 1'b1;
            #(PERIOD / 4) clk = 1'b1;
            model_shift(1);
            #(PERIOD / 4) rst_n = 1'b0;
            model_reset();
            #1 check_model();
            #(PERIOD / 4 - 1) clk = 1'b0;
            #(PERIOD / 4);
            for (i = 0; i < 3; i++)
                cycle(1'b1, i[0]);
            #(PERIOD / 8) rst_n = 1'b1;
            #(PERIOD / 8) check_model();
            load(value);
        end

        // LOADS BACK TO BACK
        // shift_en stays high across loads, as in a chain of columns loaded in one pass.
        previous = first_expected;
        for (i = 0; i < 16; i++) begin
            value = $unsigned($random(seed)) % 64;
            for (j = 5; j >= 0; j--)
                cycle(1'b1, value[j]);
            check_value("loaded code", first_code, value);
            check_value("chained code", second_code, previous);
            previous = value;
        end
        shift_en = 1'b0;

        // RANDOM SEQUENCES
        for (i = 0; i < 200; i++) begin
            length = 1 + $unsigned($random(seed)) % 14;
            for (j = 0; j < length; j++)
                cycle(($unsigned($random(seed)) % 4) != 0, $random(seed));
            if ($unsigned($random(seed)) % 16 == 0)
                reset_pulse();
        end

        // RANDOM FULL LOADS
        for (i = 0; i < 100; i++) begin
            previous = first_expected;
            value = $unsigned($random(seed)) % 64;
            load(value);
            check_value("chained code", second_code, previous);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (checks == 0)
            $fatal(1, "trim_ctrl_tb made no checks");
        $finish;
    end

endmodule
