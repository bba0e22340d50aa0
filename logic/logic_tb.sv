// ---------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench against the reference model
// ---------------------------------------------------------------------------
// Inputs change 0.25 ns or more off the clock edges, on a 0.25 ns grid, so no
// input ever coincides with an edge of CLK.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 25.0;

    localparam int HOLD      = 64;
    localparam int ATTACK    = 3;
    localparam int WAKE_EDGE = 10;

    localparam logic [1:0] MODE_1 = 2'd0;
    localparam logic [1:0] MODE_2 = 2'd1;
    localparam logic [1:0] MODE_3 = 2'd2;
    localparam logic [1:0] MODE_4 = 2'd3;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd    = 1'b0;
    logic [2:0] flash = 3'b000;
    wire  [2:0] leg_en;
    wire  [1:0] mode;
    wire  [2:0] model_leg_en;
    wire  [1:0] model_mode;

    gain_controller dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .flash  (flash),
        .leg_en (leg_en),
        .mode   (mode)
    );

    gain_model model (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .flash  (flash),
        .leg_en (model_leg_en),
        .mode   (model_mode)
    );

    always #(PERIOD / 2) clk = !clk;

    // -----------------------------------------------------------------------
    // Comparison with the model
    // -----------------------------------------------------------------------

    bit         checking   = 1'b0;
    int         samples    = 0;
    int         mismatches = 0;
    int         rises      = 0;
    int         drops      = 0;
    logic [1:0] last_mode  = MODE_4;

    // Sampled 3 ns after both clock edges. Each output goes to !== alone,
    // because Icarus 13 returns unknown for a whole concatenation.
    always @(clk) begin
        #3;
        if (checking) begin
            samples++;
            if (model_mode > last_mode)
                rises++;
            else if (model_mode < last_mode)
                drops++;
            last_mode = model_mode;
            if ((mode !== model_mode) || (leg_en !== model_leg_en)) begin
                mismatches++;
                if (mismatches <= 20)
                    $display("MISMATCH t=%0.2f ns mode %b leg_en %b, model mode %b leg_en %b",
                             $realtime, mode, leg_en, model_mode, model_leg_en);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    int failures   = 0;
    int case_start = 0;
    int check_errors;

    task automatic begin_case;
        case_start   = mismatches;
        check_errors = 0;
    endtask

    task automatic expect_that(input bit ok, input string detail);
        if (!ok) begin
            check_errors++;
            $display("EXPECT %s", detail);
        end
    endtask

    task automatic end_case(input string name);
        int count;
        count = (mismatches - case_start) + check_errors;
        failures += count;
        $display("CASE %s failures=%0d", name, count);
    endtask

    // Stimulus lands 5 ns after a rising edge.
    task automatic step(input int cycles);
        repeat (cycles) @(posedge clk);
        #5;
    endtask

    // Rising edges until the mode changes, or -1 after the limit.
    task automatic edges_to_change(input int limit, output int edges);
        logic [1:0] start;
        start = mode;
        edges = -1;
        for (int count = 1; count <= limit; count++) begin
            step(1);
            if (mode !== start) begin
                edges = count;
                break;
            end
        end
    endtask

    task automatic reset_pulse(input logic [2:0] code);
        flash = code;
        rst_n = 1'b0;
        step(3);
        rst_n = 1'b1;
    endtask

    // Reset, wait out blanking, then take a mode through the flash.
    task automatic settle_in(input logic [2:0] code);
        reset_pulse(3'b000);
        step(12);
        flash = code;
        step(ATTACK + 2);
    endtask

    // -----------------------------------------------------------------------
    // Random stimulus
    // -----------------------------------------------------------------------

    // one seeded stream for each driver
    localparam int FLASH_STREAM = 0;
    localparam int PD_STREAM    = 1;
    localparam int RESET_STREAM = 2;

    int flash_state;
    int pd_state;
    int reset_state;

    function automatic int pick(input int stream, input int range);
        int value;
        case (stream)
            FLASH_STREAM: value = $random(flash_state);
            PD_STREAM:    value = $random(pd_state);
            default:      value = $random(reset_state);
        endcase
        pick = $unsigned(value) % range;
    endfunction

    task automatic drive_flash(input int seed, input int cycles);
        int         left;
        int         style;
        logic [2:0] first_code;
        logic [2:0] second_code;
        flash_state = seed;
        left  = 0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            #(0.25 + pick(FLASH_STREAM, 24));
            if (left == 0) begin
                left        = 1 + pick(FLASH_STREAM, 160);
                style       = pick(FLASH_STREAM, 4);
                first_code  = pick(FLASH_STREAM, 8);
                second_code = pick(FLASH_STREAM, 8);
            end
            left--;
            case (style)
                0, 1:    flash = first_code;
                2:       flash = cycle[0] ? first_code : second_code;
                default: flash = pick(FLASH_STREAM, 8);
            endcase
        end
    endtask

    int pd_pulses = 0;

    task automatic drive_pd(input int seed, input int cycles);
        pd_state = seed;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            if (pick(PD_STREAM, 150) == 0) begin
                #(0.25 + pick(PD_STREAM, 24));
                pd = 1'b1;
                pd_pulses++;
                case (pick(PD_STREAM, 3))
                    0:       #(0.5 + pick(PD_STREAM, 3));
                    1:       #(1 + pick(PD_STREAM, 30));
                    default: #(PERIOD * (1 + pick(PD_STREAM, 120)));
                endcase
                pd = 1'b0;
            end
        end
    endtask

    task automatic drive_reset(input int seed, input int cycles);
        reset_state = seed;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            if (pick(RESET_STREAM, 1500) == 0) begin
                #(0.25 + pick(RESET_STREAM, 24));
                rst_n = 1'b0;
                if (pick(RESET_STREAM, 2) == 0)
                    #(1 + pick(RESET_STREAM, 10));
                else
                    #(PERIOD * (1 + pick(RESET_STREAM, 4)));
                rst_n = 1'b1;
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int         edges;
    int         first_edges;
    int         second_edges;
    int         third_edges;
    int         seed;
    int         seeds[3] = '{17, 2027, 90001};
    int         random_cycles;
    logic [1:0] modes_seen[$];
    int         change_edges[$];

    // highest comparator set: comparator 3 is flash[2]
    function automatic logic [1:0] bubble_mode(input logic [2:0] code);
        if (code[2])      return MODE_1;
        else if (code[1]) return MODE_2;
        else if (code[0]) return MODE_3;
        else              return MODE_4;
    endfunction

    initial begin
        if (!$value$plusargs("cycles=%d", random_cycles))
            random_cycles = 20000;

        // reset
        begin_case;
        #2 rst_n = 1'b0;
        checking = 1'b1;
        #1;
        expect_that((mode === MODE_4) && (leg_en === 3'b100), "mode 4 at once in reset");
        step(4);
        rst_n = 1'b1;
        step(20);
        expect_that((mode === MODE_4) && (leg_en === 3'b100), "mode 4 after reset");
        end_case("reset");

        // blanking after RST_N release
        begin_case;
        flash = 3'b111;
        rst_n = 1'b0;
        step(3);
        rst_n = 1'b1;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == WAKE_EDGE) && (mode === MODE_1),
                    $sformatf("mode 1 at edge %0d after RST_N release, seen at %0d", WAKE_EDGE, edges));
        end_case("blanking_reset");

        // blanking after PD release
        begin_case;
        settle_in(3'b000);
        pd = 1'b1;
        step(10);
        flash = 3'b111;
        step(4);
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == WAKE_EDGE) && (mode === MODE_1),
                    $sformatf("mode 1 at edge %0d after PD release, seen at %0d", WAKE_EDGE, edges));
        end_case("blanking_pd");

        // PD pulses shorter than a clock period, then a flash glitch
        begin_case;
        for (int placement = 0; placement < 4; placement++) begin
            settle_in(3'b000);
            @(negedge clk);
            case (placement)
                0: begin #1.25 pd = 1'b1; #0.5 pd = 1'b0; end
                1: begin #2.25 pd = 1'b1; #3   pd = 1'b0; end
                2: begin #8.25 pd = 1'b1; #2   pd = 1'b0; end
                default: begin #13.25 pd = 1'b1; #6 pd = 1'b0; end
            endcase
            flash = 3'b111;
            step(6);
            flash = 3'b000;
            step(10);
            expect_that(mode === MODE_4,
                        $sformatf("flash glitch after short PD pulse %0d taken, mode %b", placement, mode));
        end
        end_case("pd_short_pulse");

        // attack
        begin_case;
        settle_in(3'b000);
        flash = 3'b011;
        step(ATTACK - 1);
        expect_that(mode === MODE_4, "no attack before the synchroniser latency");
        step(1);
        expect_that((mode === MODE_2) && (leg_en === 3'b001), "mode 2 at the attack edge");
        flash = 3'b111;
        step(ATTACK);
        expect_that((mode === MODE_1) && (leg_en === 3'b000), "mode 1 at the attack edge");
        end_case("attack");

        // climb from mode 1, one step a hold interval
        begin_case;
        flash = 3'b000;
        edges_to_change(4 * HOLD, first_edges);
        expect_that(mode === MODE_2, "first step to mode 2");
        edges_to_change(4 * HOLD, second_edges);
        expect_that(mode === MODE_3, "second step to mode 3");
        edges_to_change(4 * HOLD, third_edges);
        expect_that(mode === MODE_4, "third step to mode 4");
        edges_to_change(4 * HOLD, edges);
        expect_that((first_edges == HOLD + ATTACK - 1) && (second_edges == HOLD)
                    && (third_edges == HOLD) && (edges == -1),
                    $sformatf("steps after %0d, %0d and %0d edges, then %0d",
                              first_edges, second_edges, third_edges, edges));
        end_case("climb");

        // mode-1 exit on a demand for mode 2
        begin_case;
        settle_in(3'b111);
        flash = 3'b011;
        step(HOLD - 1);
        flash = 3'b111;
        step(2 * HOLD);
        expect_that(mode === MODE_1, "mode 1 kept after 63 cycles of demand");
        flash = 3'b011;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == HOLD + ATTACK - 1) && (mode === MODE_2),
                    $sformatf("mode-1 exit after %0d edges to mode %b", edges, mode));
        edges_to_change(2 * HOLD, edges);
        expect_that(edges == -1, "mode 2 kept on a demand for mode 2");
        end_case("mode1_exit");

        // alternating 000 and 001 from mode 1
        begin_case;
        settle_in(3'b111);
        modes_seen.delete();
        change_edges.delete();
        for (int count = 1; count <= 6 * HOLD; count++) begin
            logic [1:0] previous;
            previous = mode;
            flash = count[0] ? 3'b000 : 3'b001;
            step(1);
            if (mode !== previous) begin
                modes_seen.push_back(mode);
                change_edges.push_back(count);
            end
        end
        expect_that((modes_seen.size() == 2) && (modes_seen[0] === MODE_2) && (modes_seen[1] === MODE_3)
                    && (change_edges[0] == HOLD + ATTACK - 1) && (change_edges[1] == 2 * HOLD + ATTACK - 1),
                    $sformatf("%0d mode changes on the alternating flash", modes_seen.size()));
        end_case("alternating");

        // PD during blanking
        begin_case;
        flash = 3'b111;
        rst_n = 1'b0;
        step(3);
        rst_n = 1'b1;
        step(5);
        pd = 1'b1;
        step(3);
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == WAKE_EDGE) && (mode === MODE_1),
                    $sformatf("blanking restarted by PD, mode 1 at edge %0d", edges));
        end_case("pd_in_blanking");

        // PD during a climb clears the count
        begin_case;
        settle_in(3'b111);
        flash = 3'b000;
        step(40);
        pd = 1'b1;
        for (int cycle = 0; cycle < 2 * HOLD; cycle++) begin
            step(1);
            expect_that((mode === MODE_1) && (leg_en === 3'b000), "mode held in PD");
        end
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == HOLD + WAKE_EDGE - 1) && (mode === MODE_2),
                    $sformatf("step %0d edges after PD release", edges));
        end_case("pd_in_climb");

        // RST_N during PD
        begin_case;
        settle_in(3'b111);
        pd = 1'b1;
        step(5);
        rst_n = 1'b0;
        #1;
        expect_that((mode === MODE_4) && (leg_en === 3'b100), "mode 4 at once in reset during PD");
        step(3);
        rst_n = 1'b1;
        step(20);
        expect_that(mode === MODE_4, "mode 4 kept in PD after reset");
        pd = 1'b0;
        edges_to_change(4 * HOLD, edges);
        expect_that((edges == WAKE_EDGE) && (mode === MODE_1),
                    $sformatf("mode 1 at edge %0d after PD release", edges));
        end_case("reset_in_pd");

        // every code, bubbles included
        begin_case;
        for (int code = 0; code < 8; code++) begin
            settle_in(3'(code));
            expect_that(mode === bubble_mode(3'(code)),
                        $sformatf("code %03b gave mode %b", 3'(code), mode));
        end
        end_case("bubbles");

        // seeded random sequences
        foreach (seeds[run]) begin
            seed = seeds[run];
            begin_case;
            reset_pulse(3'b000);
            step(12);
            fork
                drive_flash(seed, random_cycles);
                drive_pd(seed + 1, random_cycles);
                drive_reset(seed + 2, random_cycles);
            join
            pd    = 1'b0;
            rst_n = 1'b1;
            step(20);
            end_case($sformatf("random_seed%0d", seed));
        end

        checking = 1'b0;
        if (samples == 0)
            failures++;
        $display("COVER rises=%0d drops=%0d pd_pulses=%0d", rises, drops, pd_pulses);
        $display("DONE failures=%0d samples=%0d", failures, samples);
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * 200000);
        $display("TIMEOUT at %0.1f ns", $realtime);
        $finish;
    end

endmodule
