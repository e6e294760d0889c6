`timescale 1ns / 1ps

module channel_logic (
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
    logic [1:0] results;
    logic       started;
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

    assign started = results != 2'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrating   <= 2'd0;
            results       <= 2'd0;
            range_held    <= 3'd0;
            overflow_held <= 1'b0;
            capid         <= 2'd0;
            exponent      <= 3'd0;
            mantissa      <= 4'd0;
            valid         <= 1'b0;
        end else begin
            if (started)
                integrating <= integrating + 2'd1;
            if (results != 2'd3)
                results <= results + 2'd1;
            valid <= results == 2'd3;

            range_held    <= range_found;
            overflow_held <= overflow_found;

            capid    <= integrating - 2'd2;
            exponent <= range_held;
            mantissa <= overflow_held ? 4'd15 : ones[3:0];
        end
    end

    // phase one-hots
    always_comb begin
        integrate    = 4'b0001 << integrating;
        compare      = started ? 4'b0001 << (integrating - 2'd1) : 4'b0000;
        digitize     = started ? 4'b0001 << (integrating - 2'd2) : 4'b0000;
        reset_cap    = started ? 4'b0001 << (integrating + 2'd1) : 4'b1111;
        range_select = 5'b00001 << range_held;
    end

endmodule
