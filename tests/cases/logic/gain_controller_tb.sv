// ---------------------------------------------------------------------------
// gain_controller_tb.sv  directed self-checking testbench of the controller
// ---------------------------------------------------------------------------
// Stimulus changes and checks fall 5 ns after a rising clock edge. Edge
// counts below are taken from that point: an input applied after edge 0 is
// in the flash synchroniser after edge 2 and acts at edge 3.
`timescale 1ns / 1ps

module gain_controller_tb;

    localparam real PERIOD = 25.0;

    localparam logic [1:0] MODE_1 = 2'd0;
    localparam logic [1:0] MODE_2 = 2'd1;
    localparam logic [1:0] MODE_3 = 2'd2;
    localparam logic [1:0] MODE_4 = 2'd3;

    localparam int HOLD       = 64;
    localparam int ATTACK     = 3;
    localparam int FIRST_STEP = HOLD + 2;
    localparam int WAKE_STEP  = HOLD + 9;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic [2:0] flash;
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

    always #(PERIOD / 2) clk = !clk;

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    function automatic logic [2:0] legs_of(input logic [1:0] gain_mode);
        case (gain_mode)
            MODE_1:  legs_of = 3'b000;
            MODE_2:  legs_of = 3'b001;
            MODE_3:  legs_of = 3'b010;
            default: legs_of = 3'b100;
        endcase
    endfunction

    bit monitoring    = 1'b0;
    int unknown_count = 0;
    int decode_errors = 0;
    int gated_edges   = 0;

    // Outputs are sampled 1 ns after every clock edge. Each output goes to
    // $isunknown alone, because Icarus 13 returns 1 for any concatenation.
    always @(clk) begin
        #1;
        if (monitoring) begin
            if ($isunknown(leg_en) || $isunknown(mode))
                unknown_count++;
            else if (leg_en !== legs_of(mode))
                decode_errors++;
        end
    end

    always @(posedge dut.gated_clk)
        gated_edges++;

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    int failures = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("CHECK %s PASS", name);
        end else begin
            $display("CHECK %s FAIL %s", name, detail);
            failures++;
        end
    endtask

    task automatic step(input int cycles);
        repeat (cycles) @(posedge clk);
        #5;
    endtask

    // Edges until the mode changes, or -1 after the limit.
    task automatic edges_to_change(input int limit, output int edges);
        logic [1:0] start;
        start = mode;
        edges = -1;
        for (int edge_count = 1; edge_count <= limit; edge_count++) begin
            step(1);
            if (mode !== start) begin
                edges = edge_count;
                break;
            end
        end
    endtask

    task automatic reset_pulse(input logic [2:0] flash_level);
        flash = flash_level;
        rst_n = 1'b0;
        step(3);
        rst_n = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    bit         ok;
    int         edges;
    int         first_edges;
    int         second_edges;
    int         third_edges;
    int         clock_count;
    logic [1:0] modes_seen[$];
    int         change_edges[$];
    string      detail;

    initial begin
        rst_n = 1'b1;
        pd    = 1'b0;
        flash = 3'b000;

        // reset
        #2 rst_n = 1'b0;
        #1;
        monitoring = 1'b1;
        ok = (mode === MODE_4) && (leg_en === 3'b100);
        step(4);
        ok &= (mode === MODE_4) && (leg_en === 3'b100);
        rst_n = 1'b1;
        step(30);
        ok &= (mode === MODE_4) && (leg_en === 3'b100);
        report("reset", ok, $sformatf("mode %b leg_en %b", mode, leg_en));

        // blanking, flash at 111 through the release
        reset_pulse(3'b111);
        step(9);
        ok = (mode === MODE_4);
        step(1);
        ok &= (mode === MODE_1);
        report("blanking", ok, $sformatf("mode %b after 10 edges", mode));

        // attack
        reset_pulse(3'b000);
        step(20);
        flash = 3'b111;
        step(ATTACK - 1);
        ok = (mode === MODE_4);
        step(1);
        ok &= (mode === MODE_1) && (leg_en === 3'b000);
        report("attack", ok, $sformatf("mode %b leg_en %b", mode, leg_en));

        // short gap of 63 cycles
        step(10);
        flash = 3'b000;
        ok = 1'b1;
        for (int cycle = 0; cycle < HOLD - 1; cycle++) begin
            step(1);
            ok &= (mode === MODE_1);
        end
        flash = 3'b111;
        for (int cycle = 0; cycle < 2 * HOLD; cycle++) begin
            step(1);
            ok &= (mode === MODE_1);
        end
        report("short_gap", ok, $sformatf("mode %b", mode));

        // long quiet, one step a hold interval
        flash = 3'b000;
        edges_to_change(4 * HOLD, first_edges);
        ok = (mode === MODE_2);
        edges_to_change(4 * HOLD, second_edges);
        ok &= (mode === MODE_3);
        edges_to_change(4 * HOLD, third_edges);
        ok &= (mode === MODE_4);
        edges_to_change(4 * HOLD, edges);
        ok &= (edges == -1) && (mode === MODE_4);
        ok &= (first_edges == FIRST_STEP) && (second_edges == HOLD) && (third_edges == HOLD);
        report("climb", ok, $sformatf("steps after %0d, %0d, %0d edges, then %0d",
                                      first_edges, second_edges, third_edges, edges));

        // PD during a count
        flash = 3'b111;
        step(ATTACK + 5);
        flash = 3'b000;
        step(40);
        pd = 1'b1;
        step(3);
        clock_count = gated_edges;
        ok = (mode === MODE_1) && (leg_en === 3'b000);
        for (int cycle = 0; cycle < 2 * HOLD; cycle++) begin
            step(1);
            ok &= (mode === MODE_1) && (leg_en === 3'b000);
        end
        clock_count = gated_edges - clock_count;
        ok &= (clock_count == 0);
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        ok &= (edges == WAKE_STEP) && (mode === MODE_2);
        report("pd_hold", ok, $sformatf("step %0d edges after PD release, %0d gated edges in PD",
                                        edges, clock_count));

        // alternating 000 and 001 from mode 1
        flash = 3'b111;
        step(ATTACK + 5);
        ok = (mode === MODE_1);
        modes_seen.delete();
        change_edges.delete();
        for (int edge_count = 1; edge_count <= 6 * HOLD; edge_count++) begin
            logic [1:0] previous;
            previous = mode;
            flash = edge_count[0] ? 3'b000 : 3'b001;
            step(1);
            if (mode !== previous) begin
                modes_seen.push_back(mode);
                change_edges.push_back(edge_count);
            end
        end
        ok &= (modes_seen.size() == 2);
        if (modes_seen.size() == 2) begin
            ok &= (modes_seen[0] === MODE_2) && (modes_seen[1] === MODE_3);
            ok &= (change_edges[0] == FIRST_STEP) && (change_edges[1] == FIRST_STEP + HOLD);
        end
        detail = $sformatf("%0d changes", modes_seen.size());
        foreach (modes_seen[index])
            detail = {detail, $sformatf(", to %b at edge %0d", modes_seen[index], change_edges[index])};
        report("alternating", ok, detail);

        // non-thermometer codes
        reset_pulse(3'b000);
        step(20);
        flash = 3'b010;
        step(ATTACK - 1);
        ok = (mode === MODE_4);
        step(1);
        ok &= (mode === MODE_2) && (leg_en === 3'b001);
        flash = 3'b101;
        step(ATTACK);
        ok &= (mode === MODE_1);
        reset_pulse(3'b000);
        step(20);
        flash = 3'b110;
        step(ATTACK);
        ok &= (mode === MODE_1);
        reset_pulse(3'b000);
        step(20);
        flash = 3'b100;
        step(ATTACK);
        ok &= (mode === MODE_1);
        report("non_thermometer", ok, $sformatf("mode %b", mode));

        // reset while powered down, then wake
        flash = 3'b111;
        pd = 1'b1;
        step(5);
        rst_n = 1'b0;
        #1;
        ok = (mode === MODE_4) && (leg_en === 3'b100);
        step(3);
        rst_n = 1'b1;
        step(5);
        clock_count = gated_edges;
        step(20);
        ok &= (mode === MODE_4) && (gated_edges == clock_count);
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        ok &= (edges == 10) && (mode === MODE_1);
        report("reset_in_pd", ok, $sformatf("mode %b after %0d edges", mode, edges));

        // every output known and decoded after the first reset
        report("no_unknown", (unknown_count == 0) && (decode_errors == 0),
               $sformatf("%0d unknown samples, %0d decode errors", unknown_count, decode_errors));

        $display("DONE failures=%0d", failures);
        $finish;
    end

endmodule
