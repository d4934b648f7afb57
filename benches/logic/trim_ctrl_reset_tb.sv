// Reset test of the trim register from unknown and toggling inputs.
`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam integer SEED = 1;
    localparam integer SHOWN_UNKNOWNS = 20;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic shift_en = 1'bx;
    logic shift_in = 1'bx;
    logic shift_out;
    logic [5:0] code;

    logic armed = 1'b0;     // set from each reset assertion on
    integer samples = 0;
    integer unknown_outputs = 0;
    integer seed = SEED;
    integer value;

    trim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .shift_en(shift_en), .shift_in(shift_in),
        .shift_out(shift_out), .code(code)
    );

    // SAMPLING
    task automatic sample(input string when);
        samples = samples + 1;
        if ($isunknown(code) || $isunknown(shift_out) || ^{code, shift_out} === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= SHOWN_UNKNOWNS)
                $display("unknown output at %0t (%s): code %b, shift_out %b", $realtime, when, code, shift_out);
        end
    endtask

    // Every output change is sampled too, to catch a short excursion to x between input events. The
    // sample waits 1 ps because shift_out follows code one delta cycle later.
    always @(code or shift_out)
        if (armed)
            #0.001 sample("output change");

    // A draw of 0, 1 or x.
    function automatic logic three_state(input integer draw);
        case ($unsigned(draw) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // INPUT EVENTS
    // Each event changes the inputs, waits 1 ns for the register to settle and samples the outputs.
    task automatic apply(input logic next_clk, input logic next_rst_n, input logic next_en,
                         input logic next_in, input real hold, input string when);
        clk = next_clk;
        rst_n = next_rst_n;
        shift_en = next_en;
        shift_in = next_in;
        #1;
        if (armed)
            sample(when);
        #(hold - 1);
    endtask

    // Clock, shift_en and shift_in wander through 0, 1 and x, with rst_n as given.
    task automatic wander(input logic level, input integer events);
        for (int k = 0; k < events; k++)
            apply(three_state($random(seed)), level, three_state($random(seed)), three_state($random(seed)),
                  PERIOD / 4, "unknown inputs");
    endtask

    // A clock period with known inputs that change a quarter period before the rising edge.
    task automatic cycle(input logic enable, input logic data);
        apply(1'b0, 1'b1, enable, data, PERIOD / 4, "inputs change");
        apply(1'b1, 1'b1, enable, data, PERIOD / 2, "rising edge");
        apply(1'b0, 1'b1, enable, data, PERIOD / 4, "falling edge");
    endtask

    // Reset is asserted from unknown inputs and held through toggling unknown inputs, then released with
    // the clock low and known inputs, and followed by loads and holds.
    task automatic reset_episode(input logic level);
        wander(level, 12);
        armed = 1'b1;
        apply(clk, 1'b0, shift_en, shift_in, PERIOD / 4, "reset asserted");
        wander(1'b0, 24);
        for (int k = 0; k < 8; k++) begin
            apply(1'b1, 1'b0, 1'b1, 1'bx, PERIOD / 4, "clock in reset");
            apply(1'b0, 1'b0, 1'bx, 1'b1, PERIOD / 4, "clock in reset");
        end
        apply(1'b0, 1'b0, 1'b0, 1'b0, PERIOD / 4, "inputs known");
        apply(1'b0, 1'b1, 1'b0, 1'b0, PERIOD / 4, "reset released");
        for (int load = 0; load < 4; load++) begin
            value = $unsigned($random(seed)) % 64;
            for (int bit_index = 5; bit_index >= 0; bit_index--)
                cycle(1'b1, value[bit_index]);
            for (int held = 0; held < 4; held++)
                cycle(1'b0, held[0]);
        end
        armed = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP FROM UNKNOWN RESET
        reset_episode(1'bx);

        // RESET AFTER USE
        // Unknown data shifted in before this reset leaves the code unknown, which the reset must clear.
        for (int edge_count = 0; edge_count < 6; edge_count++)
            apply(edge_count[0], 1'b1, 1'b1, 1'bx, PERIOD / 2, "unknown data");
        reset_episode(1'b1);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (samples == 0)
            $fatal(1, "trim_ctrl_reset_tb sampled no output");
        $finish;
    end

endmodule
