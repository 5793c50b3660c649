// Reset testbench of the calibration search: release phases, aborted searches and reruns.
`timescale 1ns / 1ps

module logic_reset #(
    parameter int WAIT = 4,
    parameter int LAG  = 2
);

    localparam real PERIOD     = 5.0;
    localparam real STEP       = 0.05;  // ns between samples of the outputs
    localparam int  TRIAL      = WAIT + 5;  // wait, four samples and the cycle of the registered input
    localparam int  SYNC       = 3;     // edges from release to the first trial code
    localparam int  MAX_CYCLES = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_pass;
    logic [4:0] code;
    logic       cal_en;
    logic       done;
    logic       cal_fail;

    int threshold = 11;

    calibration #(.WAIT(WAIT)) dut (.*);

    // The comparator output is unknown while the analog part is still in reset.
    replica_model replica (
        .clk, .rst_n, .code, .threshold, .lag(LAG), .fault_code(-1), .fault_sample(0),
        .unknown_in_reset(1'b1), .cal_pass
    );

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN OUTPUTS
    // Sampled on a fine grid from just after the first assertion of rst_n.
    // Icarus 13 reports $isunknown wrongly on a concatenation, so each output
    // is reduced on its own.
    int unknown_outputs = 0;
    bit armed = 1'b0;

    task automatic count_unknown(input bit unknown, input string name);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= 20) $display("UNKNOWN %s at %0.3f ns", name, $realtime);
        end
    endtask

    always #(STEP) begin
        if (armed) begin
            count_unknown((^code) === 1'bx, "code");
            count_unknown((^cal_en) === 1'bx, "cal_en");
            count_unknown((^done) === 1'bx, "done");
            count_unknown((^cal_fail) === 1'bx, "cal_fail");
        end
    end

    // GATED CLOCK
    int gated_edges = 0;

    always @(posedge dut.gated_clk) gated_edges++;

    // CHECKS
    int failures = 0;
    int cases = 0;
    string scenario;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (code %0d, done %b, cal_fail %b, cal_en %b, at %0.3f ns)",
                     scenario, what, code, done, cal_fail, cal_en, $realtime);
        end
    endtask

    task automatic check_reset_values(input string when);
        check(code === 5'd31 && cal_en === 1'b1 && done === 1'b0 && cal_fail === 1'b0,
              {"reset values ", when});
    endtask

    function automatic int expected_code(input int th);
        if (th >= 32) return 31;
        if (th == 0) return 2;
        return (th + 2 > 31) ? 31 : th + 2;
    endfunction

    function automatic int expected_edges(input int th);
        return SYNC + TRIAL * ((th <= 1) ? 6 : 5);
    endfunction

    // RESET CONTROL
    task automatic assert_reset();
        rst_n = 1'b0;
        #0.001;
        check_reset_values("just after rst_n fell");
    endtask

    // Release at offset ns from a rising edge: negative before it, zero in
    // the same time step, positive after it.
    task automatic release_at(input real offset);
        @(posedge clk);
        if (offset < 0) #(PERIOD + offset);
        else if (offset > 0) #(offset);
        check_reset_values("before release");
        rst_n = 1'b1;
    endtask

    // Counts rising edges after the release until done. A release in the
    // same time step as an edge races that edge, so one edge less is also
    // accepted there.
    task automatic await_result(input bit at_edge);
        int edges = 0;
        int gated_from;
        int expected = expected_edges(threshold);
        while (!done && edges < MAX_CYCLES + 8) begin
            @(posedge clk);
            #0.5;
            edges++;
            if (edges < SYNC - 1) check(code === 5'd31 && cal_en === 1'b1, "search started before the synchronizer");
            if (!done) check(cal_en === 1'b1 && cal_fail === 1'b0, "flags while searching");
        end
        check(done === 1'b1, "done never rose");
        check(edges <= MAX_CYCLES, $sformatf("took %0d edges", edges));
        if (at_edge) check(edges == expected || edges == expected - 1,
                           $sformatf("took %0d edges, expected %0d or %0d", edges, expected - 1, expected));
        else check(edges == expected, $sformatf("took %0d edges, expected %0d", edges, expected));
        check(int'(code) == expected_code(threshold), $sformatf("final code, expected %0d", expected_code(threshold)));
        check(cal_fail === (threshold >= 32), "cal_fail");
        gated_from = gated_edges;
        repeat (4) @(posedge clk);
        #0.5;
        check(int'(code) == expected_code(threshold) && done === 1'b1 && cal_en === 1'b0, "result did not hold");
        check(gated_edges == gated_from, $sformatf("%0d clock edges reached the flip-flops after done",
                                                   gated_edges - gated_from));
    endtask

    task automatic begin_case(input string name, input int th);
        scenario  = name;
        threshold = th;
        cases++;
    endtask

    // Runs until edge number edges after a mid-cycle release, then returns at
    // that edge.
    task automatic search_until(input int edges);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (edges) @(posedge clk);
    endtask

    real offsets[6] = '{-2.5, -0.3, -0.001, 0.0, 0.001, 0.3};
    int  offset_thresholds[6] = '{11, 0, 32, 31, 1, 20};

    initial begin
        // POWER-UP
        rst_n = 1'bx;
        #0.2;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        begin_case("power-up", 11);
        check_reset_values("at power-up");
        repeat (4) @(posedge clk);
        release_at(-2.5);
        await_result(1'b0);

        // RELEASE PHASES
        foreach (offsets[i]) begin
            begin_case($sformatf("release %0.3f ns from an edge", offsets[i]), offset_thresholds[i]);
            @(negedge clk);
            assert_reset();
            repeat (3) @(posedge clk);
            release_at(offsets[i]);
            await_result(offsets[i] == 0.0);
        end

        // ASSERTION DURING A SEARCH
        // With threshold 11 the third trial (code 12) waits at edge 22 and takes
        // its last sample at edge 29. Assertion is tried with the edge, 1 ps
        // after it and mid-cycle.
        begin_case("assertion with edge 22", 11);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        search_until(22);
        check(code === 5'd12 && done === 1'b0, "third trial not running at edge 22");
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(-2.5);
        await_result(1'b0);

        begin_case("assertion 1 ps after edge 29", 11);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        search_until(29);
        #0.001;
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(-0.001);
        await_result(1'b0);

        begin_case("assertion mid-cycle after edge 37", 32);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        search_until(37);
        #(PERIOD / 2);
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(0.3);
        await_result(1'b0);

        // A GLITCH BETWEEN EDGES
        // A 1 ns low pulse catches no clock edge, but the asynchronous
        // assertion still clears the synchronizer and restarts the search.
        begin_case("1 ns pulse after edge 30", 0);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        search_until(30);
        #1;
        assert_reset();
        #1;
        rst_n = 1'b1;
        await_result(1'b0);

        // ASSERTION WITH THE EDGE THAT RAISES DONE
        begin_case("assertion with the edge of done", 11);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        search_until(expected_edges(11));
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(-2.5);
        await_result(1'b0);

        // RERUNS AFTER DONE
        // A new low pulse reruns the search, and cal_fail of the last run is
        // cleared.
        begin_case("rerun with no passing code", 32);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(-2.5);
        await_result(1'b0);

        begin_case("rerun after cal_fail", 5);
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        release_at(-2.5);
        await_result(1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * (MAX_CYCLES + 20) * 20);
        $display("FAIL watchdog expired");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
