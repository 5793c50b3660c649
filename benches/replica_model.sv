// Behavioural replica test for the calibration benches: passes from a threshold code upwards.
`timescale 1ns / 1ps

module replica_model #(
    parameter int  MAX_LAG = 7,
    parameter real DELAY   = 2.75  // ns from the rising clk edge to a new cal_pass
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    input  int         threshold,     // smallest passing code, 32 or more for none
    input  int         lag,           // cycles that cal_pass keeps the previous code's result
    input  int         fault_code,    // code whose trial gets one forced failing sample
    input  int         fault_sample,  // that sample, counted in edges after the code changed
    input  bit         unknown_in_reset,
    output logic       cal_pass
);

    logic [4:0] history[0:MAX_LAG];
    int         age = 0;

    initial begin
        for (int i = 0; i <= MAX_LAG; i++) history[i] = 5'd31;
        cal_pass = 1'b0;
    end

    // DECISION AFTER EACH EDGE
    // The bias lines carry the previous code for lag cycles, so the decision
    // is taken on the code that was applied lag edges ago.
    always @(posedge clk) begin
        #(DELAY);
        if (code != history[0]) age = 0;
        else age = age + 1;
        for (int i = MAX_LAG; i > 0; i--) history[i] = history[i-1];
        history[0] = code;

        if (unknown_in_reset && !rst_n) cal_pass = 1'bx;
        else if (int'(code) == fault_code && age + 1 == fault_sample) cal_pass = 1'b0;
        else cal_pass = (int'(history[lag]) >= threshold);
    end

endmodule
