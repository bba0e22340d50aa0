// ---------------------------------------------------------------------------
// unreset_controller.sv  controller stub whose mode[1] is never driven known
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] flash,
    output logic [2:0] leg_en,
    output logic [1:0] mode
);

    logic unreset;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            leg_en  <= 3'b100;
            mode[0] <= 1'b1;
        end

    // holds its own value, so it stays unknown
    always_ff @(posedge clk)
        unreset <= unreset;

    assign mode[1] = unreset;

endmodule
