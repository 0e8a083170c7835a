// Self-checking testbench of the trim search around the behavioural model of the channel
`timescale 1ns / 1ps

module trim_logic_tb;

    localparam int LANES = 12;
    localparam real PERIOD = 2.5;
    localparam int SEARCH_CLOCKS = 84;
    // from the edge that launches en to the first edge that can start a search
    localparam int WAKE_CLOCKS = 49;
    // en falls this many clocks after a search's start edge
    function automatic int abort_edge(input int index);
        case (index)
            0: abort_edge = 1;
            1: abort_edge = 30;
            default: abort_edge = 83;
        endcase
    endfunction
    localparam real RATIO = 0.55;
    localparam real VREF = 0.88;

    // Beyond 1.55 sigma from a trial's switching point, one decision goes wrong with p < 0.061,
    // and 4 of 8 votes go wrong with p < 1e-3. The lanes' noise keeps this window under a step.
    localparam real VOTE_SIGMAS = 1.55;

    // The model loses a decision that has not settled by the falling edge, below about
    // 10 mV exp(-(1.25 - 0.6) / 0.1) of overdrive, and flag then keeps the previous cycle.
    localparam real LOST_MV = 0.02;

    // lanes: offset of the switching point at code 64, DAC step, noise
    function automatic real offset_of(input int lane);
        case (lane)
            0: offset_of = -40.0;
            1: offset_of = -33.0;
            2: offset_of = -25.0;
            3: offset_of = -20.0;
            4: offset_of = -3.0;
            5: offset_of = 0.0;
            6: offset_of = 2.7;
            7: offset_of = 15.0;
            8: offset_of = 31.0;
            9: offset_of = 31.0;
            10: offset_of = 34.0;
            default: offset_of = 40.0;
        endcase
    endfunction

    function automatic real step_of(input int lane);
        case (lane)
            1, 3, 5, 7, 8, 10: step_of = 0.56;
            default: step_of = 0.45;
        endcase
    endfunction

    function automatic real noise_of(input int lane);
        case (lane)
            0, 4, 9, 10: noise_of = 0.0;
            1, 3, 5, 8: noise_of = 0.3;
            default: noise_of = 0.2;
        endcase
    endfunction

    // stimulus
    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic cal = 1'b0;
    real vrail;
    real vref = VREF;

    always #(PERIOD / 2) clk = ~clk;

    int edge_number = 0;
    always @(posedge clk) edge_number = edge_number + 1;

    // lanes of model and search
    wire [7 * LANES - 1:0] codes;
    wire [LANES - 1:0] finished;
    int done_edge [LANES];
    int gated_edges [LANES];

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        wire flag;
        wire flag_n;
        wire [6:0] trim;
        wire done;

        romslice_model #(
            .RATIO(RATIO),
            .OFFSET_MV(offset_of(lane)),
            .STEP_MV(step_of(lane)),
            .NOISE_MV(noise_of(lane)),
            .SEED(101 + lane)
        ) model (
            .vrail(vrail),
            .vref(vref),
            .clk(clk),
            .trim(trim),
            .flag(flag),
            .flag_n(flag_n)
        );

        trim_search search (
            .clk(clk),
            .rst_n(rst_n),
            .en(en),
            .cal(cal),
            .flag(flag),
            .trim(trim),
            .done(done)
        );

        assign codes[7 * lane +: 7] = trim;
        assign finished[lane] = done;

        initial begin
            done_edge[lane] = -1;
            gated_edges[lane] = 0;
        end
        always @(posedge done) done_edge[lane] = edge_number;
        always @(posedge search.search_clk) gated_edges[lane] = gated_edges[lane] + 1;
    end

    // reset test: every input unknown except rst_n
    logic unknown_clk = 1'bx;
    logic unknown_cal = 1'bx;
    logic unknown_en = 1'bx;
    logic unknown_flag = 1'bx;
    logic reset_test_n = 1'bx;
    wire [6:0] reset_trim;
    wire reset_done;

    trim_search reset_search (
        .clk(unknown_clk),
        .rst_n(reset_test_n),
        .en(unknown_en),
        .cal(unknown_cal),
        .flag(unknown_flag),
        .trim(reset_trim),
        .done(reset_done)
    );

    // search fed a fixed vote pattern instead of the model
    logic pattern_cal = 1'b0;
    logic pattern_flag = 1'b1;
    logic [6:0] pattern_keeps;
    int pattern_start = -1000;
    int pattern_done_edge = -1;
    wire [6:0] pattern_trim;
    wire pattern_done;

    trim_search pattern_search (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .cal(pattern_cal),
        .flag(pattern_flag),
        .trim(pattern_trim),
        .done(pattern_done)
    );

    always @(posedge pattern_done) pattern_done_edge = edge_number;

    // Low samples by position within a bit's 12 clocks, counted from the edge that loads the bit.
    // After the two synchroniser flip-flops, flag as sampled on edges 3 to 10 gives the 8 votes.
    // A kept bit has exactly 4 low votes with every other sample high, and a cleared bit exactly
    // 3 with every other sample low, so a vote window moved by one clock flips the decision, as a
    // wrong threshold does.
    localparam logic [11:0] FOUR_LOWS = 12'b0101_0010_1000;
    localparam logic [11:0] THREE_LOWS = 12'b1001_0101_0111;

    function automatic logic pattern_level(input int sample_edge);
        int offset;
        offset = sample_edge - pattern_start;
        if (offset < 0 || offset >= SEARCH_CLOCKS) return 1'b1;
        if (pattern_keeps[6 - offset / 12]) return ~FOUR_LOWS[offset % 12];
        return ~THREE_LOWS[offset % 12];
    endfunction

    // Like the channel, flag changes well inside the cycle before the edge that samples it.
    always @(posedge clk) #1.2 pattern_flag = pattern_level(edge_number + 1);

    // bookkeeping
    int failures = 0;
    int unknown_after_reset = 0;
    int start_edge;

    task automatic fail(input string name, input string detail);
        failures = failures + 1;
        $display("failed: %s: %s", name, detail);
    endtask

    function automatic real input_mv();
        input_mv = (RATIO * vrail - vref) * 1.0e3;
    endfunction

    task automatic set_input(input real target_mv);
        vrail = (vref + target_mv * 1.0e-3) / RATIO;
    endtask

    function automatic real switching_point(input int lane, input int code);
        switching_point = offset_of(lane) + (code - 64) * step_of(lane);
    endfunction

    function automatic int expected_code(input int lane, input real target_mv);
        expected_code = 0;
        for (int code = 127; code >= 0; code--)
            if (switching_point(lane, code) <= target_mv) begin
                expected_code = code;
                break;
            end
    endfunction

    function automatic int code_of(input int lane);
        code_of = codes[7 * lane +: 7];
    endfunction

    // final codes against the offsets
    task automatic check_codes(input string name);
        real target_mv;
        real window;
        real error;
        int expected;
        int code;
        bit allowed;
        target_mv = input_mv();
        for (int lane = 0; lane < LANES; lane++) begin
            window = VOTE_SIGMAS * noise_of(lane) + LOST_MV;
            expected = expected_code(lane, target_mv);
            if (^codes[7 * lane +: 7] === 1'bx) begin
                fail(name, $sformatf("lane %0d code unknown", lane));
                continue;
            end
            code = code_of(lane);
            if ($test$plusargs("verbose"))
                $display("%s: lane %0d input %0.3f mV code %0d expected %0d window %0.3f mV",
                         name, lane, target_mv, code, expected, window);
            allowed = (code == expected)
                || (code == expected + 1 && expected < 127
                    && switching_point(lane, expected + 1) - target_mv < window)
                || (code == expected - 1 && expected > 0
                    && switching_point(lane, expected) <= target_mv
                    && target_mv - switching_point(lane, expected) < window);
            if (!allowed)
                fail(name, $sformatf("lane %0d offset %0.2f mV code %0d, expected %0d",
                                     lane, offset_of(lane), code, expected));
            if (switching_point(lane, 0) <= target_mv && target_mv <= switching_point(lane, 127)) begin
                error = target_mv - switching_point(lane, code);
                if (error < 0.0) error = -error;
                if (error > step_of(lane) + (code == expected ? 0.0 : window))
                    fail(name, $sformatf("lane %0d switching point %0.3f mV from the input",
                                         lane, error));
            end
        end
    endtask

    // the code reads 1000000 from the start edge on
    always @(posedge clk) begin
        #0.5;
        if (edge_number == start_edge)
            for (int lane = 0; lane < LANES; lane++)
                if (codes[7 * lane +: 7] !== 7'd64)
                    fail("start_code", $sformatf("lane %0d code %b on the start edge", lane,
                                                 codes[7 * lane +: 7]));
        if (edge_number == pattern_start && pattern_trim !== 7'd64)
            fail("start_code", $sformatf("pattern code %b on the start edge", pattern_trim));
    end

    task automatic check_done_timing(input string name);
        for (int lane = 0; lane < LANES; lane++)
            if (done_edge[lane] != start_edge + SEARCH_CLOCKS || finished[lane] !== 1'b1)
                fail(name, $sformatf("lane %0d done after %0d clocks", lane,
                                     done_edge[lane] - start_edge));
    endtask

    task automatic check_reset_state(input string name);
        for (int lane = 0; lane < LANES; lane++)
            if (codes[7 * lane +: 7] !== 7'd64 || finished[lane] !== 1'b0)
                fail(name, $sformatf("lane %0d trim %b done %b", lane, codes[7 * lane +: 7],
                                     finished[lane]));
    endtask

    // cal is a register of the system, so it changes just after a rising edge
    task automatic raise_cal();
        @(posedge clk);
        cal <= 1'b1;
        #0.1 start_edge = edge_number + 1;
        for (int lane = 0; lane < LANES; lane++) done_edge[lane] = -1;
    endtask

    task automatic drop_cal();
        @(posedge clk);
        cal <= 1'b0;
    endtask

    task automatic wait_done();
        while (edge_number < start_edge + SEARCH_CLOCKS + 2) @(posedge clk);
        #0.5;
    endtask

    task automatic search(input real target_mv);
        set_input(target_mv);
        raise_cal();
        repeat (3) @(posedge clk);
        drop_cal();
        wait_done();
    endtask

    task automatic count_unknown();
        logic [7:0] outputs;
        outputs = {reset_done, reset_trim};
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_after_reset = unknown_after_reset + 1;
    endtask

    task automatic vote_pattern(input string name, input logic [6:0] keeps);
        pattern_keeps = keeps;
        @(posedge clk);
        pattern_cal <= 1'b1;
        #0.1 pattern_start = edge_number + 1;
        pattern_done_edge = -1;
        repeat (3) @(posedge clk);
        pattern_cal <= 1'b0;
        while (edge_number < pattern_start + SEARCH_CLOCKS + 2) @(posedge clk);
        #0.5;
        if (pattern_trim !== keeps)
            fail(name, $sformatf("code %b, expected %b", pattern_trim, keeps));
        if (pattern_done_edge != pattern_start + SEARCH_CLOCKS || pattern_done !== 1'b1)
            fail(name, $sformatf("done after %0d clocks", pattern_done_edge - pattern_start));
    endtask

    int held_edges [LANES];
    logic [7 * LANES - 1:0] held_codes;

    initial begin
        rst_n = 1'b0;
        set_input(3.0);

        // reset with unknown inputs
        #2 reset_test_n = 1'b0;
        #1 count_unknown();
        repeat (4) #1.25 unknown_clk = ~unknown_clk;
        repeat (4) begin
            #1.25 unknown_clk = 1'b1;
            #1.25 unknown_clk = 1'b0;
        end
        count_unknown();

        // state after reset, and idle with the clock gated
        check_reset_state("reset_state");
        #10.3 rst_n = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);
        for (int lane = 0; lane < LANES; lane++)
            if (gated_edges[lane] != 0)
                fail("idle_gated", $sformatf("lane %0d clocked %0d times", lane, gated_edges[lane]));

        // first search at +3 mV, then one at -3 mV whose target is lower
        search(3.0);
        check_codes("first_search");
        check_done_timing("first_done_timing");

        search(-3.0);
        check_codes("back_to_back");
        check_done_timing("done_timing");

        // code holds after done, with the search's clock stopped
        held_codes = codes;
        for (int lane = 0; lane < LANES; lane++) held_edges[lane] = gated_edges[lane];
        repeat (40) @(posedge clk);
        if (codes !== held_codes || finished !== {LANES{1'b1}}) fail("hold_after_done", "code or done moved");
        for (int lane = 0; lane < LANES; lane++)
            if (gated_edges[lane] != held_edges[lane])
                fail("gated_after_done", $sformatf("lane %0d clocked %0d times", lane,
                                                   gated_edges[lane] - held_edges[lane]));

        // cal again mid-search, with the input moved to -3 mV before the restart
        set_input(3.0);
        raise_cal();
        repeat (3) @(posedge clk);
        drop_cal();
        repeat (37) @(posedge clk);
        set_input(-3.0);
        raise_cal();
        repeat (3) @(posedge clk);
        drop_cal();
        wait_done();
        check_codes("cal_restart");
        check_done_timing("cal_restart_timing");

        // rst_n mid-search clears at once, then a new search ends right
        set_input(3.0);
        raise_cal();
        repeat (3) @(posedge clk);
        drop_cal();
        repeat (47) @(posedge clk);
        #0.7 rst_n = 1'b0;
        #0.1 check_reset_state("reset_mid_search");
        repeat (3) @(posedge clk);
        #0.9 rst_n = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);
        search(-3.0);
        check_codes("search_after_reset");
        check_done_timing("search_after_reset_timing");

        // rst_n once done
        #0.3 rst_n = 1'b0;
        #0.1 check_reset_state("reset_when_done");
        repeat (2) @(posedge clk);
        #0.9 rst_n = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);

        // cal again on the edges that begin phases 9 and 10 of the final bit
        for (int early = 2; early <= 3; early++) begin
            set_input(3.0);
            raise_cal();
            repeat (3) @(posedge clk);
            drop_cal();
            do begin
                @(posedge clk);
                #0.1;
            end while (edge_number < start_edge + SEARCH_CLOCKS - 2 - early);
            set_input(-3.0);
            raise_cal();
            repeat (3) @(posedge clk);
            drop_cal();
            wait_done();
            check_codes("late_restart");
            check_done_timing("late_restart_timing");
        end

        // cal held high through reset: the clock stays stopped, and the release starts a search
        set_input(3.0);
        @(posedge clk);
        cal <= 1'b1;
        #0.3 rst_n = 1'b0;
        for (int lane = 0; lane < LANES; lane++) held_edges[lane] = gated_edges[lane];
        repeat (4) @(posedge clk);
        for (int lane = 0; lane < LANES; lane++)
            if (gated_edges[lane] != held_edges[lane])
                fail("gated_in_reset", $sformatf("lane %0d clocked %0d times", lane,
                                                 gated_edges[lane] - held_edges[lane]));
        for (int lane = 0; lane < LANES; lane++) done_edge[lane] = -1;
        #0.9 rst_n = 1'b1;
        start_edge = edge_number + WAKE_CLOCKS;
        while (edge_number < start_edge + 2) @(posedge clk);
        drop_cal();
        wait_done();
        check_codes("cal_through_reset");
        check_done_timing("cal_through_reset_timing");

        // en falling mid-search, on the start edge, in the first bit and in the last: the code in
        // use before the search comes back, done stays low and the search's clock stops
        for (int index = 0; index < 3; index++) begin
            held_codes = codes;
            set_input(index % 2 ? 3.0 : -3.0);
            raise_cal();
            repeat (3) @(posedge clk);
            drop_cal();
            while (edge_number < start_edge + abort_edge(index) - 1) @(posedge clk);
            #0.3 en = 1'b0;
            repeat (4) @(posedge clk);
            #0.5;
            if (codes !== held_codes || finished !== {LANES{1'b0}})
                fail("en_mid_search", $sformatf("en low %0d clocks after the start: code not restored or done high",
                                                abort_edge(index)));
            for (int lane = 0; lane < LANES; lane++) held_edges[lane] = gated_edges[lane];
            repeat (20) @(posedge clk);
            if (codes !== held_codes || finished !== {LANES{1'b0}})
                fail("en_low_hold", "code or done moved while en was low");
            for (int lane = 0; lane < LANES; lane++)
                if (gated_edges[lane] != held_edges[lane])
                    fail("gated_en_low", $sformatf("lane %0d clocked %0d times", lane,
                                                   gated_edges[lane] - held_edges[lane]));
            if (index < 2) begin
                #0.3 en = 1'b1;
                repeat (WAKE_CLOCKS) @(posedge clk);
                search(index % 2 ? -3.0 : 3.0);
                check_codes("search_after_abort");
            end
        end

        // cal raised one clock after en: nothing moves until the wake-up count is over, then
        // the search runs
        set_input(3.0);
        @(posedge clk);
        #0.3 en = 1'b1;
        start_edge = edge_number + WAKE_CLOCKS;
        @(posedge clk);
        cal <= 1'b1;
        for (int lane = 0; lane < LANES; lane++) done_edge[lane] = -1;
        do begin
            @(posedge clk);
            #0.5;
        end while (edge_number < start_edge - 1);
        if (codes !== held_codes || finished !== {LANES{1'b0}})
            fail("cal_during_wake", "code or done moved before the wake-up count ended");
        for (int lane = 0; lane < LANES; lane++)
            if (gated_edges[lane] != held_edges[lane])
                fail("gated_during_wake", $sformatf("lane %0d clocked %0d times", lane,
                                                    gated_edges[lane] - held_edges[lane]));
        repeat (3) @(posedge clk);
        drop_cal();
        wait_done();
        check_codes("cal_after_wake");
        check_done_timing("cal_after_wake_timing");

        // a cal pulse that ends inside the wake-up count is ignored, and done stays high
        held_codes = codes;
        @(posedge clk);
        #0.3 en = 1'b0;
        repeat (10) @(posedge clk);
        #0.3 en = 1'b1;
        set_input(-3.0);
        repeat (10) @(posedge clk);
        for (int lane = 0; lane < LANES; lane++) held_edges[lane] = gated_edges[lane];
        cal <= 1'b1;
        repeat (3) @(posedge clk);
        drop_cal();
        repeat (WAKE_CLOCKS + 10) @(posedge clk);
        #0.5;
        if (codes !== held_codes || finished !== {LANES{1'b1}})
            fail("cal_pulse_in_wake", "code or done moved");
        for (int lane = 0; lane < LANES; lane++)
            if (gated_edges[lane] != held_edges[lane])
                fail("gated_pulse_in_wake", $sformatf("lane %0d clocked %0d times", lane,
                                                      gated_edges[lane] - held_edges[lane]));

        // keep on exactly 4 low votes of 8, clear on exactly 3
        vote_pattern("four_of_eight", 7'b1111111);
        vote_pattern("three_of_eight", 7'b0000000);
        vote_pattern("alternate_votes", 7'b1010101);

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    // runaway guard
    initial begin
        #20000;
        $display("trim_logic_tb: timed out");
        $fatal(1);
    end

endmodule
