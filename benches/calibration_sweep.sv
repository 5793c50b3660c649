// Code sweep after the search, run on the same replica, comparator, DAC and bias lines.
`timescale 1ps / 1ps

module calibration_sweep #(
    parameter int TRIAL   = 8,  // cycles a code is held, the search's wait plus its samples
    parameter int SAMPLES = 4,  // last cycles of a trial at which the comparator must pass
    parameter int BELOW   = 4   // codes swept below the search result
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_pass,
    input  logic       done,
    input  logic       search_cal_en,
    input  logic [4:0] search_code,
    output logic [4:0] code,
    output logic       cal_en,
    output logic       sweeping,
    output logic       finished
);

    localparam int COUNT_BITS = $clog2(TRIAL);

    logic [4:0]            sweep_code;
    logic [4:0]            lowest;
    logic [4:0]            highest;
    logic [COUNT_BITS-1:0] count;
    logic                  passing;
    logic                  trial_passed;

    // SWEPT RANGE
    // From BELOW codes under the result up to the code under it, so that the smallest passing
    // code and the failing one below it are both seen when the search is right. At 31 the result
    // itself is swept as well, because it is also the answer when no code passes. When the last
    // code still fails, the sweep goes on upwards until a code passes, so that a search that
    // ended too low still gets its smallest passing code.
    assign lowest  = (search_code > 5'(BELOW)) ? search_code - 5'(BELOW) : 5'd0;
    assign highest = (search_code == 5'd31) ? 5'd31 : ((search_code > 5'd0) ? search_code - 5'd1 : 5'd0);

    // TRIAL RESULT
    assign trial_passed = passing && cal_pass;

    // CODE AND ENABLE TO THE MODULATOR
    assign code   = sweeping ? sweep_code : search_code;
    assign cal_en = search_cal_en || (done && !finished);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweep_code <= 5'd0;
            count      <= '0;
            passing    <= 1'b1;
            sweeping   <= 1'b0;
            finished   <= 1'b0;
        end else if (done && !sweeping && !finished) begin
            sweep_code <= lowest;
            count      <= '0;
            passing    <= 1'b1;
            sweeping   <= 1'b1;
        end else if (sweeping) begin
            if (count != COUNT_BITS'(TRIAL - 1)) begin
                if (count >= COUNT_BITS'(TRIAL - SAMPLES)) passing <= trial_passed;
                count <= count + 1'b1;
            end else if (sweep_code >= highest && (trial_passed || sweep_code == 5'd31)) begin
                sweeping <= 1'b0;
                finished <= 1'b1;
            end else begin
                sweep_code <= sweep_code + 1'b1;
                count      <= '0;
                passing    <= 1'b1;
            end
        end
    end

endmodule

module calibration_sweep_cosim (
    input  logic [2:0]  din,
    output logic [14:0] dout
);

    // din = {cal_pass, rst_n, clk}
    // dout = {finished, sweeping, cal_fail, done, cal_en, code[4:0], result[4:0]}
    // d_cosim maps the first node of each list to the MSB.
    logic [4:0] result;
    logic [4:0] code;
    logic       search_cal_en;
    logic       cal_en;
    logic       done;
    logic       cal_fail;
    logic       sweeping;
    logic       finished;

    calibration search (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cal_pass(din[2]),
        .code    (result),
        .cal_en  (search_cal_en),
        .done    (done),
        .cal_fail(cal_fail)
    );

    calibration_sweep sweep (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .cal_pass     (din[2]),
        .done         (done),
        .search_cal_en(search_cal_en),
        .search_code  (result),
        .code         (code),
        .cal_en       (cal_en),
        .sweeping     (sweeping),
        .finished     (finished)
    );

    assign dout = {finished, sweeping, cal_fail, done, cal_en, code, result};

endmodule
