// ---------------------------------------------------------------------------
// no_rules.sv  controller source without its blanking and hold lengths
// ---------------------------------------------------------------------------
module gain_controller (input logic clk, output logic [1:0] mode);
    assign mode = 2'd3;
endmodule
