`timescale 1ns / 1ps

module model_run #(
    // the logic's start-up count; the Makefile builds the run with the channel bench's
    // count (BENCH_STARTUP), which must be a multiple of 4 so that slice 0 is on CapID 0
    parameter int STARTUP_PERIODS = 32
);

    // clock and reset as in the channel deck, and the first slice of the main sequence,
    // whose code comes out PIPELINE periods later as the first valid one
    localparam realtime PERIOD = 100;
    localparam realtime RESET_RELEASE = 250;
    localparam realtime FIRST_EDGE = (STARTUP_PERIODS - 1) * PERIOD;
    localparam int PIPELINE = 3;
    localparam int MAX_SLICES = 100000;

    // bisection of a code transition
    localparam real SEARCH_TOP = 20e-12;
    localparam int SEARCH_STEPS = 30;
    localparam int LOW_MANTISSA = 4;
    localparam int HIGH_MANTISSA = 14;

    logic        clk;
    logic        rst_n;
    logic [4:0]  above;
    logic [14:0] therm;
    logic [3:0]  integrate, reset_cap, compare, digitize;
    logic [4:0]  range_select;
    logic [1:0]  capid;
    logic [2:0]  exponent;
    logic [3:0]  mantissa;
    logic        valid;

    channel_logic #(.STARTUP_PERIODS(STARTUP_PERIODS)) dut (.*);

    channel_model model (
        .clk, .integrate, .reset_cap, .compare, .digitize, .range_select, .above, .therm
    );

    always begin
        clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2);
    end

    initial begin
        rst_n = 1'b0;
        #(RESET_RELEASE) rst_n = 1'b1;
    end

    // slice s starts at FIRST_EDGE + s periods; its code is read PIPELINE periods later
    real planned [MAX_SLICES];
    int read_capid [MAX_SLICES];
    int read_exponent [MAX_SLICES];
    int read_mantissa [MAX_SLICES];
    int read_valid [MAX_SLICES];
    int now_slice = -1;
    int last_read = -1;

    initial
        for (int s = 0; s < MAX_SLICES; s++)
            planned[s] = 0.0;

    // pulses start 2 ns after their edge, as the bench's pulses follow the INT handover
    always @(posedge clk) begin
        if ($realtime >= FIRST_EDGE) begin
            now_slice++;
            if (now_slice >= MAX_SLICES)
                $fatal(1, "model_run: more than %0d slices", MAX_SLICES);
            #2 model.inject(planned[now_slice]);
        end
    end

    always @(negedge clk) begin
        if (now_slice >= PIPELINE) begin
            // Icarus 13 gives $isunknown true for some known vectors of this width, so the
            // parity of the word detects unknown bits
            if ((^{capid, exponent, mantissa, valid}) === 1'bx)
                $fatal(1, "model_run: unknown output at %0t: %b %b %b %b", $realtime, capid, exponent, mantissa, valid);
            read_capid[now_slice - PIPELINE] = capid;
            read_exponent[now_slice - PIPELINE] = exponent;
            read_mantissa[now_slice - PIPELINE] = mantissa;
            read_valid[now_slice - PIPELINE] = valid;
            last_read = now_slice - PIPELINE;
        end
    end

    task automatic wait_read(input int slice);
        while (last_read < slice)
            @(negedge clk);
        #1;
    endtask

    // code of one pulse into a given CapID, after an empty slice
    task automatic probe(input real charge, input int wanted_capid, output int range, output int code);
        int slice;
        slice = now_slice + 2;
        while (slice % 4 != wanted_capid)
            slice++;
        planned[slice] = charge;
        wait_read(slice);
        if (!read_valid[slice] || read_capid[slice] != wanted_capid)
            $fatal(1, "model_run: slice %0d read capid %0d valid %0d", slice, read_capid[slice], read_valid[slice]);
        range = read_exponent[slice];
        code = read_mantissa[slice];
    endtask

    // least charge whose code reaches (range, code) in the order of exponent then mantissa
    task automatic transition(input int range, input int code, input int wanted_capid);
        real low, high, middle;
        int low_range, low_code, high_range, high_code, seen_range, seen_code;
        low = 0.0;
        high = SEARCH_TOP;
        probe(low, wanted_capid, low_range, low_code);
        probe(high, wanted_capid, high_range, high_code);
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            middle = (low + high) / 2;
            probe(middle, wanted_capid, seen_range, seen_code);
            if (seen_range > range || (seen_range == range && seen_code >= code)) begin
                high = middle;
                high_range = seen_range;
                high_code = seen_code;
            end else begin
                low = middle;
                low_range = seen_range;
                low_code = seen_code;
            end
        end
        $display("transition %0d %0d %0d %.9e %0d %0d %0d %0d", range, wanted_capid, code,
                 (low + high) / 2, low_range, low_code, high_range, high_code);
    endtask

    // run
    string parameter_path, charge_path, table_path, effective_path;
    real charge_list [$];
    int first_slice;

    task automatic read_charges(input string path);
        int handle;
        string line, rest;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_run: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if ($sscanf(line, "%f %s", value, rest) != 1)
                $fatal(1, "model_run: unparsed line in %s: %s", path, line);
            charge_list.push_back(value);
        end
        $fclose(handle);
        if (charge_list.size() == 0)
            $fatal(1, "model_run: no charges in %s", path);
    endtask

    initial begin
        int handle;
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "model_run: give +parameters=FILE");
        model.load(parameter_path);
        if ($value$plusargs("effective=%s", effective_path))
            model.save(effective_path);
        if ($value$plusargs("charges=%s", charge_path))
            read_charges(charge_path);
        wait (now_slice == 0);

        if ($test$plusargs("calibrate"))
            for (int r = 0; r < 5; r++)
                for (int c = 0; c < 4; c++) begin
                    transition(r, LOW_MANTISSA, c);
                    transition(r, HIGH_MANTISSA, c);
                    if (r < 4) begin
                        transition(r, 15, c);
                        transition(r + 1, 0, c);
                    end
                end

        // the list starts on CapID 0, so slice k of the list is slice k of the channel bench
        first_slice = now_slice + 2;
        while (first_slice % 4 != 0)
            first_slice++;
        for (int k = 0; k < charge_list.size(); k++)
            planned[first_slice + k] = charge_list[k];
        wait_read(first_slice + charge_list.size() - 1);

        handle = 0;
        if ($value$plusargs("table=%s", table_path)) begin
            handle = $fopen(table_path, "w");
            if (handle == 0)
                $fatal(1, "model_run: cannot write %s", table_path);
        end
        for (int k = 0; k < charge_list.size(); k++) begin
            int s;
            s = first_slice + k;
            $display("slice %0d %.6e %0d %0d %0d %0d", k, charge_list[k], read_capid[s],
                     read_exponent[s], read_mantissa[s], read_valid[s]);
            if (handle != 0)
                $fdisplay(handle, "%0d %0d %0d %0d %0d", k, read_capid[s], read_exponent[s],
                          read_mantissa[s], read_valid[s]);
        end
        if (handle != 0)
            $fclose(handle);
        $finish;
    end

endmodule
