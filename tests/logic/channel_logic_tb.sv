`timescale 1ns / 1ps

module channel_logic_tb;

    localparam int SLICES = 400;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [4:0]  above;
    logic [14:0] therm;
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

    channel_model model (
        .clk, .integrate, .reset_cap, .compare, .digitize, .range_select, .above, .therm
    );

    // the model with its carry removed gives exact codes
    localparam real VDD = 1.8;
    real slice_charge [SLICES + 8];
    int slice_number = -1;
    int seed = 7;

    function automatic int nominal_range(real charge);
        real drop;
        for (int r = 0; r < 5; r++) begin
            drop = model.pedestal[r][0] + model.gain[r][0] * charge;
            if (drop <= VDD / 3 || r == 4)
                return drop > VDD / 3 ? 5 : r;
        end
        return 5;
    endfunction

    function automatic int nominal_mantissa(real charge);
        int range, mantissa;
        real drop;
        range = nominal_range(charge);
        if (range == 5)
            return 15;
        drop = model.pedestal[range][0] + model.gain[range][0] * charge;
        mantissa = $floor((model.seen_drop(range, drop) - VDD / 6) / (VDD / 6 / 16));
        return mantissa < 0 ? 0 : mantissa;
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

    // charges over every range, with empty slices and overflows, kept off exact code edges
    initial begin
        model.load("tests/cases/model_without_carry.txt");
        void'($urandom(seed));
        for (int s = 0; s < SLICES + 8; s++) begin
            case ($urandom % 4)
                0: slice_charge[s] = 0.0;
                1: slice_charge[s] = ($urandom % 1000) * 0.4e-15 + 0.0123e-15;
                default: slice_charge[s] = ($urandom % 1000) * 11e-15 + 0.0123e-15;
            endcase
        end
    end

    // pulses start with their slice
    always @(posedge clk) begin
        if (rst_n && slice_number + 1 < SLICES + 8)
            #2 model.inject(slice_charge[slice_number]);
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
                range = nominal_range(slice_charge[slice_number - 2]);
                expect_equal("digitize", digitize, 1 << ((slice_number - 2) % 4));
                expect_equal("range_select", range_select, 1 << (range > 4 ? 4 : range));
            end
            expect_equal("valid", valid, slice_number >= dut.STARTUP_PERIODS - 1);
            if (slice_number >= 3) begin
                int source;
                source = slice_number - 3;
                expect_equal("capid", capid, source % 4);
                expect_equal("exponent", exponent, nominal_range(slice_charge[source]) > 4 ? 4 : nominal_range(slice_charge[source]));
                expect_equal("mantissa", mantissa, nominal_mantissa(slice_charge[source]));
            end
        end
    end

    // reset from an unknown level, as at power-up
    initial begin
        rst_n = 1'b0;
        #1;
        check_known("in reset");
        if (integrate !== 4'b1000 || reset_cap !== 4'b1111 || compare !== 4'b0000 || digitize !== 4'b0000 || valid !== 1'b0)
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
