// ---------------------------------------------------------------------------
// gain_controller.sv  gain-mode controller with hold latch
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

    localparam logic [3:0] BLANK_CYCLES = 4'd8;
    localparam logic [5:0] HOLD_LAST    = 6'd63;    // 64 cycles of demand

    localparam logic [1:0] MODE_1 = 2'd0;
    localparam logic [1:0] MODE_2 = 2'd1;
    localparam logic [1:0] MODE_3 = 2'd2;
    localparam logic [1:0] MODE_4 = 2'd3;

    function automatic logic [2:0] legs_of(input logic [1:0] gain_mode);
        case (gain_mode)
            MODE_1:  legs_of = 3'b000;
            MODE_2:  legs_of = 3'b001;
            MODE_3:  legs_of = 3'b010;
            default: legs_of = 3'b100;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Clock gate and synchronisers
    // -----------------------------------------------------------------------

    logic pd_meta;
    logic pd_meta_n;
    logic pd_sync;
    logic asleep;
    logic clock_enable;
    logic gated_clk;
    logic reset_meta;
    logic reset_sync_n;

    // The PD and reset synchronisers capture on the falling edge, so the
    // gated flops sample them half a cycle later and no crossing through the
    // clock gate has a hold race, even in zero-delay gate simulation. The PD
    // synchroniser is reset by rst_n itself, because the reset synchroniser
    // runs on the gated clock.
    //
    // pd_meta is the kit's flop with asynchronous set and reset, placed by
    // hand because the Yosys front end takes one asynchronous control per
    // flop. PD sets it, so a pulse shorter than a clock period still reaches
    // pd_sync for one cycle and blanking follows its release. The set wins
    // while rst_n is low as well.
    sg13g2_sdfbbp_1 pd_meta_flop (
        .Q       (pd_meta),
        .Q_N     (pd_meta_n),
        .CLK     (!clk),
        .D       (pd),
        .RESET_B (rst_n),
        .SCD     (1'b0),
        .SCE     (1'b0),
        .SET_B   (!pd)
    );

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            pd_sync <= 1'b0;
        else
            pd_sync <= pd_meta;

    // The gate closes only after the gated flops have seen pd_sync once, so
    // the counters are cleared on that last edge before the clock stops.
    assign clock_enable = !(pd_sync && asleep);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // reset synchroniser
    always_ff @(negedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end

    // flash synchroniser
    logic [2:0] flash_meta;
    logic [2:0] flash_sync;

    always_ff @(posedge gated_clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            flash_meta <= 3'b000;
            flash_sync <= 3'b000;
        end else begin
            flash_meta <= flash;
            flash_sync <= flash_meta;
        end

    // -----------------------------------------------------------------------
    // Demanded mode
    // -----------------------------------------------------------------------

    // A bubble in the code resolves to the highest comparator that is set.
    logic [1:0] demand;

    always_comb
        casez (flash_sync)
            3'b1??:  demand = MODE_1;
            3'b01?:  demand = MODE_2;
            3'b001:  demand = MODE_3;
            default: demand = MODE_4;
        endcase

    // -----------------------------------------------------------------------
    // Blanking, hold count and mode
    // -----------------------------------------------------------------------

    logic [3:0] blank_count;
    logic [5:0] hold_count;
    logic [1:0] next_mode;
    logic       blanking;
    logic       climb_demand;

    assign blanking     = (blank_count != 4'd0);
    assign climb_demand = !blanking && (demand > mode);

    always_comb
        if (blanking)
            next_mode = mode;
        else if (demand < mode)
            next_mode = demand;
        else if (climb_demand && hold_count == HOLD_LAST)
            next_mode = mode + 2'd1;
        else
            next_mode = mode;

    // leg_en has flops of its own, so the leg switches never see a decoding
    // glitch when two bits of mode change. The hold count wraps from 63 to 0
    // on the step itself.
    always_ff @(posedge gated_clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            asleep      <= 1'b0;
            blank_count <= BLANK_CYCLES;
            hold_count  <= 6'd0;
            mode        <= MODE_4;
            leg_en      <= legs_of(MODE_4);
        end else if (pd_sync) begin
            asleep      <= 1'b1;
            blank_count <= BLANK_CYCLES;
            hold_count  <= 6'd0;
        end else begin
            asleep      <= 1'b0;
            blank_count <= blanking ? blank_count - 4'd1 : 4'd0;
            hold_count  <= climb_demand ? hold_count + 6'd1 : 6'd0;
            mode        <= next_mode;
            leg_en      <= legs_of(next_mode);
        end

endmodule
