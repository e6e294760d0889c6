`timescale 1ns / 1ps

module channel_logic_tb;

    localparam int SLICES = 400;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [4:0]  above = '0;
    logic [14:0] therm = '0;
    logic [3:0]  integrate, reset_cap, compare, digitize;
    logic [4:0]  range_select;
    logic [1:0]  capid;
    logic [2:0]  exponent;
    logic [3:0]  mantissa;
    logic        valid;

    channel_logic dut (.*);

    always #50 clk = ~clk;

    int failures = 0;
    int reset_unknowns = 0;

    // stand-in for the analog side: each slice has a range and a flash code
    int slice_range [SLICES + 8];
    int slice_code [SLICES + 8];
    int slice_number = -1;
    int seed = 7;

    function automatic logic [4:0] above_for(int range);
        logic [4:0] bits;
        for (int r = 0; r < 5; r++)
            bits[r] = r < range;
        return bits;
    endfunction

    function automatic logic [14:0] therm_for(int code);
        logic [14:0] bits;
        for (int k = 0; k < 15; k++)
            bits[k] = k < code;
        return bits;
    endfunction

    task automatic check_known(string where);
        if ($isunknown({integrate, reset_cap, compare, digitize, range_select, capid, exponent, mantissa, valid})) begin
            reset_unknowns++;
            $display("unknown output %s at %0t", where, $time);
        end
    endtask

    task automatic expect_equal(string name, int seen, int wanted);
        if (seen !== wanted) begin
            failures++;
            if (failures < 20)
                $display("slice %0d: %s is %0d, expected %0d at %0t", slice_number, name, seen, wanted, $time);
        end
    endtask

    // range 5 stands for an overflow
    initial begin
        for (int s = 0; s < SLICES + 8; s++) begin
            slice_range[s] = $urandom(seed) % 6;
            seed = seed + 1;
            slice_code[s] = $urandom % 16;
        end
    end

    // comparators fire at the falling edge
    always @(negedge clk) begin
        if (rst_n && slice_number >= 1) begin
            above <= above_for(slice_range[slice_number - 1]);
            if (slice_number >= 2) begin
                logic [14:0] bits;
                bits = therm_for(slice_code[slice_number - 2]);
                // a bubble keeps the ones count
                if (slice_code[slice_number - 2] >= 1 && slice_code[slice_number - 2] <= 14 && slice_number % 5 == 0)
                    bits = bits ^ (15'b11 << (slice_code[slice_number - 2] - 1));
                therm <= bits;
            end
        end
    end

    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            slice_number++;
            check_known("after an edge");
            expect_equal("integrate", integrate, 1 << (slice_number % 4));
            expect_equal("reset_cap", reset_cap, 1 << ((slice_number + 1) % 4));
            if (slice_number >= 1)
                expect_equal("compare", compare, 1 << ((slice_number - 1) % 4));
            if (slice_number >= 2) begin
                int range;
                range = slice_range[slice_number - 2] > 4 ? 4 : slice_range[slice_number - 2];
                expect_equal("digitize", digitize, 1 << ((slice_number - 2) % 4));
                expect_equal("range_select", range_select, 1 << range);
            end
            expect_equal("valid", valid, slice_number >= 3);
            if (slice_number >= 3) begin
                int source;
                source = slice_number - 3;
                expect_equal("capid", capid, source % 4);
                expect_equal("exponent", exponent, slice_range[source] > 4 ? 4 : slice_range[source]);
                expect_equal("mantissa", mantissa, slice_range[source] > 4 ? 15 : slice_code[source]);
            end
        end
    end

    // reset from an unknown level, as at power-up
    initial begin
        rst_n = 1'b0;
        #1;
        check_known("in reset");
        if (integrate !== 4'b0001 || reset_cap !== 4'b1111 || compare !== 4'b0000 || digitize !== 4'b0000 || valid !== 1'b0)
            failures++;
        #1000;
        check_known("in reset");
        @(negedge clk);
        #20 rst_n = 1'b1;
        repeat (SLICES) @(posedge clk);

        // a second reset in mid-run must restart the pipeline
        #10 rst_n = 1'b0;
        #1 check_known("in a second reset");
        if (valid !== 1'b0 || reset_cap !== 4'b1111)
            failures++;

        #10;
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
