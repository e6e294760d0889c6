`timescale 1ns / 1ps

// ngspice's d_cosim binds one input and one output vector; the channel bench builds it
// with a shorter start-up count (Makefile), the power-up run with the logic's own
module channel_cosim #(
    parameter int STARTUP_PERIODS = 32
) (
    input  logic [21:0] inputs,
    output logic [30:0] outputs
);

    channel_logic #(.STARTUP_PERIODS(STARTUP_PERIODS)) logic_core (
        .clk          (inputs[0]),
        .rst_n        (inputs[1]),
        .above        (inputs[6:2]),
        .therm        (inputs[21:7]),
        .integrate    (outputs[3:0]),
        .reset_cap    (outputs[7:4]),
        .compare      (outputs[11:8]),
        .digitize     (outputs[15:12]),
        .range_select (outputs[20:16]),
        .capid        (outputs[22:21]),
        .exponent     (outputs[25:23]),
        .mantissa     (outputs[29:26]),
        .valid        (outputs[30])
    );

endmodule
