// Single-vector shell around the calibration logic for ngspice d_cosim.
`timescale 1ps / 1ps

module calibration_cosim (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    // din = {cal_pass, rst_n, clk}, dout = {cal_fail, done, cal_en, code[4:0]}
    // d_cosim maps the first node of each list to the MSB.
    calibration dut (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cal_pass(din[2]),
        .code    (dout[4:0]),
        .cal_en  (dout[5]),
        .done    (dout[6]),
        .cal_fail(dout[7])
    );

endmodule
