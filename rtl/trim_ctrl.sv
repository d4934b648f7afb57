// Serially loaded six-bit trim register of one column.
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       shift_en,
    input  logic       shift_in,
    output logic       shift_out,
    output logic [5:0] code       // sign in code[5], magnitude in code[4:0]
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 6'd0;
        else if (shift_en)
            code <= {code[4:0], shift_in};
    end

    assign shift_out = code[5];

endmodule
