// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the gate netlist after reset
// ---------------------------------------------------------------------------
// Every kit flop starts unknown. Outputs are sampled every nanosecond from
// 0.5 ns after RST_N first falls, and each output bit is judged alone.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 25.0;

    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       rst_n   = 1'b1;
    logic       pd      = 1'b0;
    logic [2:0] flash   = 3'b000;
    wire  [2:0] leg_en;
    wire  [1:0] mode;

    gain_controller dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .flash  (flash),
        .leg_en (leg_en),
        .mode   (mode)
    );

    always #(PERIOD / 2) if (running) clk = !clk;

    // -----------------------------------------------------------------------
    // Sampling
    // -----------------------------------------------------------------------

    bit sampling = 1'b0;
    int samples  = 0;
    int unknown  = 0;

    initial begin
        @(negedge rst_n);
        #0.5;
        sampling = 1'b1;
        forever begin
            samples++;
            for (int bit_index = 0; bit_index < 3; bit_index++)
                if ($isunknown(leg_en[bit_index]))
                    unknown++;
            for (int bit_index = 0; bit_index < 2; bit_index++)
                if ($isunknown(mode[bit_index]))
                    unknown++;
            #1;
        end
    end

    task automatic cycles(input int count);
        #(PERIOD * count + 0.25);
    endtask

    // -----------------------------------------------------------------------
    // Scenarios
    // -----------------------------------------------------------------------

    int scenario;

    initial begin
        if (!$value$plusargs("scenario=%d", scenario)) begin
            $display("ERROR no +scenario given");
            $finish;
        end

        case (scenario)

            // clock running through reset
            0: begin
                running = 1'b1;
                #3 rst_n = 1'b0;
                cycles(4);
                rst_n = 1'b1;
                cycles(20);
                flash = 3'b111;
                cycles(20);
                flash = 3'b000;
                cycles(80);
            end

            // clock stopped during reset, started after release
            1: begin
                #3 rst_n = 1'b0;
                cycles(2);
                rst_n = 1'b1;
                cycles(2);
                running = 1'b1;
                flash = 3'b011;
                cycles(40);
            end

            // PD high through reset and release
            2: begin
                pd = 1'b1;
                running = 1'b1;
                #3 rst_n = 1'b0;
                cycles(4);
                rst_n = 1'b1;
                cycles(20);
                pd = 1'b0;
                flash = 3'b001;
                cycles(40);
            end

            // flash code and a short PD pulse inside reset
            3: begin
                flash = 3'b101;
                running = 1'b1;
                #3 rst_n = 1'b0;
                cycles(1);
                #3 pd = 1'b1;
                #2 pd = 1'b0;
                cycles(3);
                rst_n = 1'b1;
                cycles(40);
            end

            default: begin
                $display("ERROR unknown scenario %0d", scenario);
                $finish;
            end

        endcase

        $display("DONE scenario=%0d unknown=%0d samples=%0d", scenario, unknown, samples);
        $finish;
    end

endmodule
