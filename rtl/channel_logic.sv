`timescale 1ns / 1ps

module channel_logic #(
    parameter int STARTUP_PERIODS = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  above,
    input  logic [14:0] therm,
    output logic [3:0]  integrate,
    output logic [3:0]  reset_cap,
    output logic [3:0]  compare,
    output logic [3:0]  digitize,
    output logic [4:0]  range_select,
    output logic [1:0]  capid,
    output logic [2:0]  exponent,
    output logic [3:0]  mantissa,
    output logic        valid
);

    logic [1:0] integrating;
    logic [5:0] startup;
    logic [2:0] range_held;
    logic       overflow_held;

    // priority encoder: first range inside the window
    logic [2:0] range_found;
    logic       overflow_found;
    always_comb begin
        range_found = 3'd4;
        overflow_found = 1'b1;
        for (int r = 4; r >= 0; r--) begin
            if (!above[r]) begin
                range_found = 3'(r);
                overflow_found = 1'b0;
            end
        end
    end

    // thermometer to binary; the ones count tolerates bubbles
    logic [4:0] ones;
    always_comb begin
        ones = '0;
        for (int k = 0; k < 15; k++)
            ones = ones + {4'd0, therm[k]};
    end

    // phase rings
    // Every switch line is a flop output, so no decode can glitch a reset pfet or an INT
    // switch. In reset capacitor 3 holds the input and every capacitor is reset, so the
    // first slice (capacitor 0) opens at an ordinary INT crossover.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrate    <= 4'b1000;
            reset_cap    <= 4'b1111;
            compare      <= 4'b0000;
            digitize     <= 4'b0000;
            range_select <= 5'b00001;
        end else begin
            integrate    <= {integrate[2:0], integrate[3]};
            reset_cap    <= {integrate[1:0], integrate[3:2]};
            compare      <= integrate;
            digitize     <= compare;
            range_select <= 5'b00001 << range_found;
        end
    end

    // counted start-up
    // valid stays low for STARTUP_PERIODS after reset, while the reference settles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            startup <= '0;
        else if (startup != 6'(STARTUP_PERIODS - 1))
            startup <= startup + 6'd1;
    end

    // results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrating   <= 2'd3;
            range_held    <= 3'd0;
            overflow_held <= 1'b0;
            capid         <= 2'd0;
            exponent      <= 3'd0;
            mantissa      <= 4'd0;
            valid         <= 1'b0;
        end else begin
            integrating   <= integrating + 2'd1;
            range_held    <= range_found;
            overflow_held <= overflow_found;

            capid    <= integrating - 2'd2;
            exponent <= range_held;
            mantissa <= overflow_held ? 4'd15 : ones[3:0];
            valid    <= startup == 6'(STARTUP_PERIODS - 1);
        end
    end

endmodule
