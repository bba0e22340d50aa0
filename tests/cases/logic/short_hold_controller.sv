// ---------------------------------------------------------------------------
// short_hold_controller.sv  controller stub that climbs after one cycle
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

    logic [2:0] flash_meta;
    logic [2:0] flash_sync;
    logic [1:0] demand;

    always_comb
        casez (flash_sync)
            3'b1??:  demand = 2'd0;
            3'b01?:  demand = 2'd1;
            3'b001:  demand = 2'd2;
            default: demand = 2'd3;
        endcase

    // no blanking, no PD handling and no hold interval
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            flash_meta <= 3'b000;
            flash_sync <= 3'b000;
            mode       <= 2'd3;
        end else begin
            flash_meta <= flash;
            flash_sync <= flash_meta;
            if (demand < mode)
                mode <= demand;
            else if (demand > mode)
                mode <= mode + 2'd1;
        end

    assign leg_en = (mode == 2'd0) ? 3'b000 : 3'b001 << (mode - 2'd1);

endmodule
