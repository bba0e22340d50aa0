// ---------------------------------------------------------------------------
// gain_model.sv  reference model of the gain controller rules
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] flash,
    output logic [1:0] mode,
    output logic [2:0] leg_en
);

    localparam int HOLD_CYCLES  = 64;
    localparam int BLANK_CYCLES = 8;
    localparam int FLASH_STAGES = 2;
    localparam int RESET_STAGES = 2;

    // Gain modes are counted 1 to 4 as in the mode table. Before the first
    // reset the count is 0 and the outputs are unknown.
    int         gain_mode    = 0;
    int         hold_cycles  = 0;
    int         blank_left   = 0;
    int         reset_falls  = 0;
    bit         pd_caught    = 1'b0;
    bit         pd_seen      = 1'b0;
    logic [2:0] flash_taps[FLASH_STAGES];

    // A code takes the highest comparator that is set, and comparator k
    // demands mode 4 - k.
    function automatic int demanded_mode(input logic [2:0] code);
        for (int comparator = 3; comparator >= 1; comparator--)
            if (code[comparator - 1])
                return 4 - comparator;
        return 4;
    endfunction

    function automatic logic [2:0] legs_for(input int gain);
        return (gain <= 1) ? 3'b000 : 3'b001 << (gain - 2);
    endfunction

    assign mode   = (gain_mode == 0) ? 2'bxx  : 2'(gain_mode - 1);
    assign leg_en = (gain_mode == 0) ? 3'bxxx : legs_for(gain_mode);

    // -----------------------------------------------------------------------
    // Asynchronous events
    // -----------------------------------------------------------------------

    // Reset takes effect at once. PD is caught by level, so a pulse of any
    // width counts, and it wins over reset.
    always @(rst_n or pd) begin
        if (!rst_n) begin
            gain_mode   = 4;
            hold_cycles = 0;
            blank_left  = BLANK_CYCLES;
            reset_falls = 0;
            pd_seen     = 1'b0;
        end
        if (pd)
            pd_caught = 1'b1;
        else if (!rst_n)
            pd_caught = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Falling edge: PD and reset synchronisers
    // -----------------------------------------------------------------------

    always @(negedge clk)
        if (rst_n) begin
            pd_seen   = pd_caught;
            pd_caught = pd;
            if (reset_falls < RESET_STAGES)
                reset_falls++;
        end

    // -----------------------------------------------------------------------
    // Rising edge: blanking, hold and mode
    // -----------------------------------------------------------------------

    always @(posedge clk) begin
        int demand;

        demand = demanded_mode(flash_taps[FLASH_STAGES - 1]);

        if (!rst_n || reset_falls < RESET_STAGES) begin
            flash_taps[0] = 3'b000;
            flash_taps[1] = 3'b000;
        end else begin
            if (pd_seen) begin
                blank_left  = BLANK_CYCLES;
                hold_cycles = 0;
            end else if (blank_left > 0) begin
                blank_left--;
                hold_cycles = 0;
            end else if (demand < gain_mode) begin
                gain_mode   = demand;
                hold_cycles = 0;
            end else if (demand > gain_mode) begin
                hold_cycles++;
                if (hold_cycles == HOLD_CYCLES) begin
                    gain_mode++;
                    hold_cycles = 0;
                end
            end else begin
                hold_cycles = 0;
            end

            for (int stage = FLASH_STAGES - 1; stage > 0; stage--)
                flash_taps[stage] = flash_taps[stage - 1];
            flash_taps[0] = flash;
        end
    end

endmodule
