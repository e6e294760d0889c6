`timescale 1ns / 1ps

// real-number model of the analog channel: splitter, integrators, carry and comparators
module channel_model (
    input  logic        clk,
    input  logic [3:0]  integrate,
    input  logic [3:0]  reset_cap,
    input  logic [3:0]  compare,
    input  logic [3:0]  digitize,
    input  logic [4:0]  range_select,
    output logic [4:0]  above,
    output logic [14:0] therm
);

    parameter real VDD = 1.8;
    parameter real PERIOD = 100e-9;

    // drop of each range per unit of input charge, and with no signal
    real gain [0:4][0:3];
    real pedestal [0:4][0:3];

    // range output: parasitic, idle drop below vdd and the deepest drop the clamp allows
    real output_parasitic [0:4];
    real output_idle [0:4];
    real capacitance [0:4];
    real clamp_drop [0:4];

    real range_threshold [0:4];
    real flash_threshold [0:14];

    real drop [0:4][0:3];
    real last_drop [0:4];
    real slice_charge;
    logic [3:0] integrating, resetting;

    // splitter share and drawn capacitor of a range; two unit-sized diodes from the
    // unit gates to the input take 2 of 18 shares
    function automatic real share(input int r);
        return r == 4 ? 1.0 / 18 : 8.0 / 18 / (1 << r);
    endfunction

    function automatic real drawn(input int r);
        return r == 4 ? 1.20e-12 : 0.60e-12;
    endfunction

    // nominal transfer function, until a parameter file replaces it
    initial begin
        for (int r = 0; r < 5; r++) begin
            capacitance[r] = drawn(r);
            output_parasitic[r] = 15e-15;
            output_idle[r] = 0.45;
            clamp_drop[r] = 1.0;
            range_threshold[r] = VDD / 3;
            last_drop[r] = 0.0;
            for (int c = 0; c < 4; c++) begin
                gain[r][c] = share(r) / drawn(r);
                pedestal[r][c] = VDD / 6 * share(r) / share(0) * drawn(0) / drawn(r);
                drop[r][c] = 0.0;
            end
        end
        for (int k = 0; k < 15; k++)
            flash_threshold[k] = VDD / 6 + (k + 1) * VDD / 6 / 16;
        slice_charge = 0.0;
        above = '0;
        therm = '0;
        integrating = '0;
        resetting = '0;
    end

    // lines of "name index index value"; names: gain pedestal output_parasitic output_idle
    // capacitance clamp_drop range_threshold flash_threshold
    task automatic load(input string path);
        int handle, count, first, second;
        string name;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %d %d %f\n", name, first, second, value);
            if (count != 4)
                $fatal(1, "channel_model: unparsed line in %s", path);
            if (name == "gain")
                gain[first][second] = value;
            else if (name == "pedestal")
                pedestal[first][second] = value;
            else if (name == "output_parasitic")
                output_parasitic[first] = value;
            else if (name == "output_idle")
                output_idle[first] = value;
            else if (name == "capacitance")
                capacitance[first] = value;
            else if (name == "clamp_drop")
                clamp_drop[first] = value;
            else if (name == "range_threshold")
                range_threshold[first] = value;
            else if (name == "flash_threshold")
                flash_threshold[first] = value;
            else
                $fatal(1, "channel_model: unknown name %s", name);
        end
        $fclose(handle);
    endtask

    // charge delivered into the slice that integrates now
    task automatic inject(input real charge);
        slice_charge += charge;
    endtask

    // the phase one-hots are steady in mid-period
    always @(negedge clk) begin
        integrating <= integrate;
        resetting <= reset_cap;

        for (int c = 0; c < 4; c++) begin
            if (compare[c])
                for (int r = 0; r < 5; r++)
                    above[r] <= drop[r][c] > range_threshold[r];
            if (digitize[c])
                for (int k = 0; k < 15; k++)
                    therm[k] <= drop[selected_range(range_select)][c] > flash_threshold[k];
        end
    end

    // end of a slice: integrate, carry the range outputs' charge and reset
    always @(posedge clk) begin
        for (int c = 0; c < 4; c++) begin
            if (resetting[c])
                for (int r = 0; r < 5; r++)
                    drop[r][c] = 0.0;
            if (integrating[c]) begin
                for (int r = 0; r < 5; r++) begin
                    drop[r][c] = pedestal[r][c] + gain[r][c] * slice_charge
                               + carry(r, last_drop[r]);
                    if (drop[r][c] > clamp_drop[r])
                        drop[r][c] = clamp_drop[r];
                end
                for (int r = 0; r < 5; r++)
                    last_drop[r] = drop[r][c];
            end
        end
        slice_charge = 0.0;
    end

    // the range output follows the capacitor once its drop passes the idle level,
    // and the next capacitor pays back that output step
    function automatic real carry(input int r, input real previous);
        real step;
        step = previous - output_idle[r];
        if (step < 0.0)
            step = 0.0;
        return output_parasitic[r] * step / capacitance[r];
    endfunction

    function automatic int selected_range(input logic [4:0] select);
        for (int r = 0; r < 5; r++)
            if (select[r])
                return r;
        return 0;
    endfunction

endmodule
