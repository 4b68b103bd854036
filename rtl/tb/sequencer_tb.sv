`timescale 1ns / 1ps

module sequencer_tb;

    localparam real GAIN = 0.6076;
    localparam real REF_COM = 0.3;
    localparam real WINDOW_LO = 0.25;
    localparam real WINDOW_HI = 0.40;
    localparam int LAST_EDGE = 15;

    logic test_clk = 1'b0;
    logic test_en;
    logic cmp;
    logic thold, sel, pass_lo, pass_hi, done;
    real amplitude = 0.0;

    sequencer dut (
        .test_clk(test_clk),
        .test_en(test_en),
        .cmp(cmp),
        .thold(thold),
        .sel(sel),
        .pass_lo(pass_lo),
        .pass_hi(pass_hi),
        .done(done)
    );

    detector_comparator #(
        .GAIN(GAIN),
        .REF_LO(REF_COM + GAIN * WINDOW_LO),
        .REF_HI(REF_COM + GAIN * WINDOW_HI),
        .REF_COM(REF_COM)
    ) model (
        .test_clk(test_clk),
        .sel(sel),
        .amplitude(amplitude),
        .cmp(cmp)
    );

    // amplitudes read at the decisions of edges 7, 8 (REF_LO) and 9, 10 (REF_HI)
    real lo_first, lo_second, hi_first, hi_second;
    int edges = 0;
    int checks = 0;
    int reset_failures = 0;
    int sequence_failures = 0;
    string case_name = "power-up";

    function automatic real amplitude_at(int count);
        if (count <= 7) return lo_first;
        if (count == 8) return lo_second;
        if (count == 9) return hi_first;
        return hi_second;
    endfunction

    // the cycle table, written from the edge count alone
    function automatic logic [4:0] expected();
        logic pass_lo_expected, pass_hi_expected;
        if (test_en !== 1'b1) return 5'b0;
        pass_lo_expected = lo_first > WINDOW_LO && lo_second > WINDOW_LO;
        pass_hi_expected = hi_first < WINDOW_HI && hi_second < WINDOW_HI;
        return {edges == 3, edges >= 8, edges >= 12 && pass_lo_expected, edges >= 12 && pass_hi_expected, edges >= 12};
    endfunction

    task automatic check(input bit reset_check);
        string names [5] = '{"thold", "sel", "pass_lo", "pass_hi", "done"};
        logic [4:0] seen, want;
        seen = {thold, sel, pass_lo, pass_hi, done};
        want = expected();
        checks++;
        for (int i = 0; i < 5; i++) begin
            if (seen[4 - i] !== want[4 - i]) begin
                if (reset_check) reset_failures++;
                else sequence_failures++;
                $display("FAIL %s at %0.2f ns, edge %0d: %s is %b, expected %b",
                         case_name, $realtime, edges, names[i], seen[4 - i], want[4 - i]);
            end
        end
    endtask

    // from mid low phase to mid low phase, checked in each half
    task automatic cycle();
        #2.5 test_clk = 1'b1;
        if (test_en === 1'b1) edges++;
        #2.5 check(1'b0);
        #2.5 test_clk = 1'b0;
        amplitude = amplitude_at(edges + 1);
        #2.5 check(1'b0);
    endtask

    task automatic start(input string name, input real lo_1, lo_2, hi_1, hi_2);
        case_name = name;
        lo_first = lo_1;
        lo_second = lo_2;
        hi_first = hi_1;
        hi_second = hi_2;
        amplitude = amplitude_at(1);
        edges = 0;
        test_en = 1'b1;
        #0.1 check(1'b0);
    endtask

    task automatic run_case(input string name, input real lo_1, lo_2, hi_1, hi_2);
        start(name, lo_1, lo_2, hi_1, hi_2);
        repeat (LAST_EDGE) cycle();
    endtask

    // TEST_EN falls with TEST_CLK stopped: everything clears at once
    task automatic drop_stopped();
        test_en = 1'b0;
        edges = 0;
        #0.1 check(1'b1);
        #20 check(1'b1);
    endtask

    initial begin
        #10000;
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

    initial begin
        // power-up with TEST_CLK stopped; TEST_EN driven low after time zero
        #1 test_en = 1'b0;
        #0.1 check(1'b1);
        #20 check(1'b1);

        run_case("in window", 0.32, 0.32, 0.32, 0.32);
        drop_stopped();
        run_case("below REF_LO", 0.20, 0.20, 0.20, 0.20);
        drop_stopped();
        run_case("above REF_HI", 0.45, 0.45, 0.45, 0.45);
        drop_stopped();

        // one reading flips between the two decisions of a level, both ways
        run_case("REF_LO pair rising", 0.20, 0.32, 0.32, 0.32);
        drop_stopped();
        run_case("REF_LO pair falling", 0.32, 0.20, 0.32, 0.32);
        drop_stopped();
        run_case("REF_HI pair rising", 0.32, 0.32, 0.32, 0.45);
        drop_stopped();
        run_case("REF_HI pair falling", 0.32, 0.32, 0.45, 0.32);
        drop_stopped();

        // TEST_EN falls with THOLD high and TEST_CLK stopped, then a clean sequence
        start("dropped in hold", 0.32, 0.32, 0.32, 0.32);
        repeat (3) cycle();
        drop_stopped();
        run_case("after hold drop", 0.20, 0.20, 0.20, 0.20);

        // TEST_EN falls in the high phase after edge 10, with TEST_CLK running on
        // through reset, then a clean sequence
        drop_stopped();
        start("dropped while clocked", 0.32, 0.32, 0.32, 0.32);
        repeat (9) cycle();
        #2.5 test_clk = 1'b1;
        edges++;
        #1 test_en = 1'b0;
        edges = 0;
        #0.1 check(1'b1);
        #1.4 test_clk = 1'b0;
        #2.5 check(1'b0);
        repeat (3) cycle();
        run_case("after clocked drop", 0.45, 0.45, 0.45, 0.45);

        $display("checks = %0d", checks);
        $display("reset_failures = %0d", reset_failures);
        $display("sequence_failures = %0d", sequence_failures);
        $display("failures = %0d", reset_failures + sequence_failures);
        $finish;
    end

endmodule
