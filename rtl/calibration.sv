// Start-up search for the follower bias code.
`timescale 1ps / 1ps

module calibration #(
    parameter int WAIT = 4  // settling cycles before the first sample of a trial, at most 5 within 64 cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_pass,
    output logic [4:0] code,
    output logic       cal_en,
    output logic       done,
    output logic       cal_fail
);

    localparam int SAMPLES = 4;
    localparam int FIRST = WAIT + 1;  // count at which the registered first sample is read
    localparam int LAST = FIRST + SAMPLES - 1;
    localparam int COUNT_BITS = $clog2(LAST + 1);

    typedef enum logic [1:0] {
        START,
        TRIAL,
        FINISHED
    } state_t;

    // CLOCK GATE
    // Nothing here changes once done is high, so the clock is stopped there to save its power.
    // A new rst_n clears done asynchronously, which opens the gate again.
    logic gated_clk;

    clock_gate gate (
        .clk,
        .enable(!done),
        .gated_clk
    );

    // RESET RELEASE
    // rst_n comes from outside the clock domain, so its release is synchronized
    // to avoid a recovery violation. Assertion stays asynchronous.
    logic [1:0] reset_sync;
    logic       core_rst_n;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // CALIBRATION INPUT
    // The replica comparator is strobed after the falling clk edge and at slow decides late in
    // the low phase, later still near its threshold. cal_pass therefore only meets one flip-flop
    // here, and the search reads the value registered a cycle earlier. Each trial lasts one cycle
    // more than its wait and samples, and judges the replica's decisions of the same cycles.
    logic cal_pass_q;

    always_ff @(posedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) cal_pass_q <= 1'b0;
        else cal_pass_q <= cal_pass;
    end

    // SEARCH STATE
    state_t                state;
    logic [4:0]            failing;  // largest failing code found so far
    logic [4:0]            probe;    // bit under trial, zero for the last trial
    logic [COUNT_BITS-1:0] count;
    logic                  all_passed;

    // TRIAL DECISION
    logic       sampling;
    logic       trial_passed;
    logic [4:0] trial_code;
    logic [4:0] failing_next;
    logic [4:0] probe_next;
    logic       search_over;
    logic [5:0] margin_code;

    assign sampling     = (count >= COUNT_BITS'(FIRST));
    assign trial_passed = cal_pass_q && (count == COUNT_BITS'(FIRST) || all_passed);
    assign trial_code   = failing | probe;
    assign failing_next = trial_passed ? failing : trial_code;
    assign probe_next   = probe >> 1;

    // A search where all five trials passed still has to try code 0.
    assign search_over  = (probe == 5'd0) || (probe == 5'd1 && failing_next != 5'd0);
    assign margin_code  = {1'b0, failing_next} + 6'd3;

    always_ff @(posedge gated_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            state      <= START;
            failing    <= 5'd0;
            probe      <= 5'b10000;
            count      <= '0;
            all_passed <= 1'b0;
            code       <= 5'd31;
            cal_en     <= 1'b1;
            done       <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            case (state)
                START: begin
                    code  <= trial_code;
                    count <= '0;
                    state <= TRIAL;
                end

                TRIAL: begin
                    if (sampling) all_passed <= trial_passed;

                    if (count != COUNT_BITS'(LAST)) begin
                        count <= count + 1'b1;
                    end else if (!search_over) begin
                        failing <= failing_next;
                        probe   <= probe_next;
                        code    <= failing_next | probe_next;
                        count   <= '0;
                    end else begin
                        if (probe == 5'd0) code <= trial_passed ? 5'd2 : 5'd3;
                        else if (margin_code > 6'd31) code <= 5'd31;
                        else code <= margin_code[4:0];
                        cal_fail <= (failing_next == 5'd31);
                        cal_en   <= 1'b0;
                        done     <= 1'b1;
                        state    <= FINISHED;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
