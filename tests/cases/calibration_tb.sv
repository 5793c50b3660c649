// Self-checking testbench of the calibration search against a behavioural comparator.
`timescale 1ns / 1ps

module calibration_tb #(
    parameter int WAIT = 4
);

    localparam real PERIOD = 5.0;
    localparam int NO_PASS = 32;  // threshold that no code reaches
    localparam int MAX_CYCLES = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_pass = 1'b0;
    logic [4:0] code;
    logic       cal_en;
    logic       done;
    logic       cal_fail;

    calibration #(.WAIT(WAIT)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR MODEL
    // The comparator decides at the falling edge, so cal_pass moves half a
    // cycle after the code. A forced failure hits the sample taken on edge
    // number fault_edge after the code changed to fault_code.
    int         threshold = NO_PASS;
    int         fault_edge = 0;
    int         fault_code = -1;
    int         age = 0;
    logic [4:0] last_code = 5'd31;

    always @(negedge clk) begin
        if (code != last_code) age = 0;
        else age = age + 1;
        last_code = code;
        if (int'(code) == fault_code && age + 1 == fault_edge) cal_pass <= 1'b0;
        else cal_pass <= (int'(code) >= threshold);
    end

    // CHECKS
    int failures = 0;
    int cases = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL threshold %0d fault %0d@%0d: %s (code %0d, done %b, cal_fail %b, cal_en %b)",
                     threshold, fault_code, fault_edge, what, code, done, cal_fail, cal_en);
        end
    endtask

    // Icarus 13 reports $isunknown wrongly on a concatenation, so the XOR
    // reduction is tested instead.
    function automatic bit known(input logic [7:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check_reset_outputs();
        check(known({code, cal_en, done, cal_fail}), "unknown output in reset");
        check(code == 5'd31 && cal_en && !done && !cal_fail, "reset values");
    endtask

    function automatic int expected_code(input int th);
        if (th >= NO_PASS) return 31;
        if (th == 0) return 2;
        return (th + 2 > 31) ? 31 : th + 2;
    endfunction

    function automatic int expected_cycles(input int th);
        int trials = (th <= 1) ? 6 : 5;
        return 3 + (WAIT + 4) * trials;
    endfunction

    // One calibration from a reset pulse. Release falls mid-cycle, away from
    // the rising edge, as it does in the benches.
    task automatic calibrate(output int cycles);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_reset_outputs();
        repeat (3) @(posedge clk);
        check_reset_outputs();
        @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES + 8) begin
            @(posedge clk);
            #0.5;
            cycles++;
            check(known({code, cal_en, done, cal_fail}), "unknown output while calibrating");
            if (!done) check(cal_en && !cal_fail, "flags while calibrating");
        end
    endtask

    task automatic run_case(input int th, input int expected, input bit expect_fail, input int expect_cycles);
        int   cycles;
        logic [4:0] result;
        threshold = th;
        cases++;
        calibrate(cycles);
        check(done, "done never rose");
        check(cycles <= MAX_CYCLES, $sformatf("took %0d cycles", cycles));
        check(expect_cycles < 0 || cycles == expect_cycles,
              $sformatf("took %0d cycles, expected %0d", cycles, expect_cycles));
        check(int'(code) == expected, $sformatf("code %0d, expected %0d", code, expected));
        check(cal_fail == expect_fail, "cal_fail");
        check(!cal_en, "cal_en still high with done");
        result = code;
        repeat (10) @(posedge clk);
        #0.5;
        check(code == result && done && !cal_en, "result did not hold");
    endtask

    initial begin
        int cycles;

        // RESET FROM POWER-UP
        // The first assertion is delayed past time zero so that every flop is
        // already waiting for the edge.
        #0.2;
        rst_n = 1'b0;
        #1;
        check_reset_outputs();

        // THRESHOLD SWEEP
        for (int th = 0; th <= NO_PASS; th++)
            run_case(th, expected_code(th), th >= NO_PASS, expected_cycles(th));

        // ONE FAILING SAMPLE FAILS A TRIAL
        // With threshold 11 the trial at 16 passes, so a single failed sample
        // there moves the result from 13 to 19. A failure during the settling
        // wait must not count.
        fault_code = 16;
        fault_edge = WAIT + 1;
        run_case(11, 19, 1'b0, -1);
        fault_edge = WAIT + 4;
        run_case(11, 19, 1'b0, -1);
        fault_edge = WAIT;
        run_case(11, 13, 1'b0, -1);
        fault_edge = WAIT + 2;
        run_case(11, 19, 1'b0, -1);
        fault_code = -1;

        // RESET DURING A SEARCH
        threshold = 11;
        cases++;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #0.5;
        check(cal_en && !done, "search not running");
        @(negedge clk);
        rst_n = 1'b0;
        #0.1;
        check_reset_outputs();
        @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES + 8) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end
        check(done && code == 5'd13 && cycles == expected_cycles(11), "rerun after an aborted search");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 100 * 60);
        $display("FAIL watchdog expired");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
