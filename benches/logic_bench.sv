// Self-checking testbench of the calibration search against the replica model.
`timescale 1ns / 1ps

module logic_bench #(
    parameter int WAIT      = 4,
    parameter int LAG_FIRST = 0,
    parameter int LAG_LAST  = 4
);

    localparam real PERIOD     = 5.0;
    localparam int  SAMPLES    = 4;
    localparam int  JUDGED     = WAIT + SAMPLES;  // decisions after a code change, up to the last judged one
    localparam int  TRIAL      = JUDGED + 1;      // cycles a code is held: cal_pass is read registered
    localparam int  SYNC       = 3;   // edges from release to the first trial code
    localparam int  NO_PASS    = 32;  // threshold that no code reaches
    localparam int  MAX_CYCLES = 64;
    localparam int  HOLD       = 12;  // cycles watched after done

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_pass;
    logic [4:0] code;
    logic       cal_en;
    logic       done;
    logic       cal_fail;

    int threshold = NO_PASS;
    int lag = 0;
    int fault_code = -1;
    int fault_sample = 0;

    calibration #(.WAIT(WAIT)) dut (.*);

    replica_model #(.MAX_LAG(LAG_LAST > 7 ? LAG_LAST : 7)) replica (
        .clk, .rst_n, .code, .threshold, .lag, .fault_code, .fault_sample,
        .unknown_in_reset(1'b0), .cal_pass
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    int failures = 0;
    int cases = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL threshold %0d lag %0d fault %0d@%0d: %s (code %0d, done %b, cal_fail %b, cal_en %b)",
                     threshold, lag, fault_code, fault_sample, what, code, done, cal_fail, cal_en);
        end
    endtask

    // Icarus 13 reports $isunknown wrongly on a concatenation, so each
    // output is reduced on its own.
    function automatic bit outputs_known();
        return (^code) !== 1'bx && (^cal_en) !== 1'bx && (^done) !== 1'bx && (^cal_fail) !== 1'bx;
    endfunction

    // REFERENCE SEARCH
    // A trial passes when its code reaches the threshold and no sample after
    // the wait is forced low.
    int trial_codes[0:5];
    int trials;
    int final_code;
    bit final_fail;

    function automatic bit trial_passes(input int trial_code);
        if (trial_code == fault_code && fault_sample > WAIT && fault_sample <= JUDGED) return 1'b0;
        return trial_code >= threshold;
    endfunction

    task automatic reference_search();
        int failing = 0;
        trials = 0;
        for (int probe = 16; probe >= 1; probe = probe / 2) begin
            trial_codes[trials] = failing | probe;
            if (!trial_passes(trial_codes[trials])) failing = trial_codes[trials];
            trials++;
        end
        if (failing == 0) begin
            trial_codes[trials] = 0;
            final_code = trial_passes(0) ? 2 : 3;
            trials++;
        end else begin
            final_code = (failing + 3 > 31) ? 31 : failing + 3;
        end
        final_fail = (failing == 31);
    endtask

    // Closed form of the result without forced failures, as a check on the
    // reference search itself.
    function automatic int expected_code(input int th);
        if (th >= NO_PASS) return 31;
        if (th == 0) return 2;
        return (th + 2 > 31) ? 31 : th + 2;
    endfunction

    function automatic int code_at(input int edge_count);
        if (edge_count < SYNC) return 31;
        if (edge_count >= SYNC + TRIAL * trials) return final_code;
        return trial_codes[(edge_count - SYNC) / TRIAL];
    endfunction

    // ONE CALIBRATION
    // Release falls mid-cycle, as in the transistor benches, and every output
    // is compared with the reference after each rising edge.
    task automatic run_case(input int th, input int lag_cycles, input int f_code, input int f_sample);
        int         cycles;
        int         finish;
        logic [4:0] result;
        bit         fail_result;

        threshold    = th;
        lag          = lag_cycles;
        fault_code   = f_code;
        fault_sample = f_sample;
        cases++;
        reference_search();
        finish = SYNC + TRIAL * trials;
        if (f_code < 0) check(final_code == expected_code(th), "reference search disagrees with the closed form");

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(outputs_known(), "unknown output in reset");
        check(code == 5'd31 && cal_en && !done && !cal_fail, "reset values");
        repeat (3) @(posedge clk);
        #0.5;
        check(code == 5'd31 && cal_en && !done && !cal_fail, "reset values held");

        @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES + 8) begin
            @(posedge clk);
            #0.5;
            cycles++;
            check(outputs_known(), "unknown output while calibrating");
            check(int'(code) == code_at(cycles), $sformatf("edge %0d: code, expected %0d", cycles, code_at(cycles)));
            check(done == (cycles >= finish), $sformatf("edge %0d: done", cycles));
            check(cal_en == !done, $sformatf("edge %0d: cal_en", cycles));
            check(cal_fail == (done && final_fail), $sformatf("edge %0d: cal_fail", cycles));
        end

        check(done, "done never rose");
        check(cycles <= MAX_CYCLES, $sformatf("took %0d cycles", cycles));
        check(cycles == finish, $sformatf("took %0d cycles, expected %0d", cycles, finish));
        check(int'(code) == final_code, $sformatf("final code, expected %0d", final_code));
        check(cal_fail == final_fail, "cal_fail");

        result      = code;
        fail_result = cal_fail;
        repeat (HOLD) begin
            @(posedge clk);
            #0.5;
            check(outputs_known(), "unknown output after done");
            check(code == result && done && !cal_en && cal_fail == fail_result, "result did not hold after done");
        end
    endtask

    initial begin
        #0.2;
        rst_n = 1'b0;
        #1;
        check(outputs_known(), "unknown output at power-up reset");

        // THRESHOLD SWEEP AT EACH LAG
        for (int l = LAG_FIRST; l <= LAG_LAST; l++)
            for (int th = 0; th <= NO_PASS; th++)
                run_case(th, l, -1, 0);

        // ONE FAILING SAMPLE FAILS A TRIAL
        // With threshold 11 the trial at 16 passes, so one failed sample there
        // moves the result from 13 to 19. A failure during the wait, or in the
        // trial's last cycle, whose decision is not judged, must not count.
        run_case(11, LAG_FIRST, 16, WAIT + 1);
        check(final_code == 19, "reference with the first sample forced low");
        run_case(11, LAG_FIRST, 16, WAIT + 2);
        run_case(11, LAG_FIRST, 16, JUDGED);
        check(final_code == 19, "reference with the last sample forced low");
        run_case(11, LAG_FIRST, 16, WAIT);
        check(final_code == 13, "reference with a wait cycle forced low");
        run_case(11, LAG_FIRST, 16, TRIAL);
        check(final_code == 13, "reference with the unjudged last cycle forced low");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * (MAX_CYCLES + HOLD + 24) * (NO_PASS + 1) * (LAG_LAST - LAG_FIRST + 2));
        $display("FAIL watchdog expired");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
