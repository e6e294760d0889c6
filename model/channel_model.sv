`timescale 1ns / 1ps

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

    // every drop is volts below vdd, every gain volts per coulomb of input charge
    real gain [0:4][0:3];
    real pedestal [0:4][0:3];
    real output_parasitic [0:4];
    real output_idle [0:4];
    real input_carry [0:4];
    real capacitance [0:4];
    real clamp_drop [0:4];
    real sensing_capacitance [0:4];
    real range_threshold [0:4];
    real flash_threshold [0:14];

    real drop [0:4][0:3];
    real last_drop [0:4];
    real slice_charge, last_charge;
    logic [3:0] integrating, resetting;

    // The two unit-sized diodes from the unit gates to the input take 2 of 18 shares.
    function automatic real share(input int r);
        return r == 4 ? 1.0 / 18 : 8.0 / 18 / (1 << r);
    endfunction

    function automatic real drawn(input int r);
        return r == 4 ? 1.20e-12 : 0.60e-12;
    endfunction

    // nominal channel at 1.8 V
    // Range 0's pedestal is trimmed so that the flash reads the window floor with no
    // signal, after the sensing paths have pulled the held drop towards the top.
    initial begin
        real floor_drop, quiescent;
        floor_drop = (VDD / 6 - 50e-15 / 650e-15 * VDD / 3) / (600e-15 / 650e-15);
        quiescent = floor_drop * drawn(0) / share(0);
        for (int r = 0; r < 5; r++) begin
            capacitance[r] = drawn(r);
            output_parasitic[r] = 15e-15;
            output_idle[r] = 0.45;
            input_carry[r] = 0.0;
            clamp_drop[r] = 1.0;
            sensing_capacitance[r] = 50e-15;
            range_threshold[r] = VDD / 3;
            last_drop[r] = 0.0;
            for (int c = 0; c < 4; c++) begin
                gain[r][c] = share(r) / drawn(r);
                pedestal[r][c] = quiescent * share(r) / drawn(r);
                drop[r][c] = 0.0;
            end
        end
        for (int k = 0; k < 15; k++)
            flash_threshold[k] = VDD / 6 + (k + 1) * VDD / 6 / 16;
        slice_charge = 0.0;
        last_charge = 0.0;
        above = '0;
        therm = '0;
        integrating = '0;
        resetting = '0;
    end

    // parameter file
    task automatic load(input string path);
        int handle, first, second;
        string line, name, rest;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if ($sscanf(line, "%s %d %d %f %s", name, first, second, value, rest) != 4)
                $fatal(1, "channel_model: unparsed line in %s: %s", path, line);
            if (first < 0 || first > (name == "flash_threshold" ? 14 : 4) || second < 0
                    || second > (name == "gain" || name == "pedestal" ? 3 : 0))
                $fatal(1, "channel_model: index out of range in %s: %s %0d %0d", path, name, first, second);
            if (name == "gain")
                gain[first][second] = value;
            else if (name == "pedestal")
                pedestal[first][second] = value;
            else if (name == "output_parasitic")
                output_parasitic[first] = value;
            else if (name == "output_idle")
                output_idle[first] = value;
            else if (name == "input_carry")
                input_carry[first] = value;
            else if (name == "capacitance")
                capacitance[first] = value;
            else if (name == "clamp_drop")
                clamp_drop[first] = value;
            else if (name == "sensing_capacitance")
                sensing_capacitance[first] = value;
            else if (name == "range_threshold")
                range_threshold[first] = value;
            else if (name == "flash_threshold")
                flash_threshold[first] = value;
            else
                $fatal(1, "channel_model: unknown name %s", name);
        end
        $fclose(handle);
    endtask

    // every parameter in use, in the format that load reads
    task automatic save(input string path);
        int handle;
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "channel_model: cannot write %s", path);
        for (int r = 0; r < 5; r++)
            for (int c = 0; c < 4; c++)
                $fdisplay(handle, "gain %0d %0d %.9e", r, c, gain[r][c]);
        for (int r = 0; r < 5; r++)
            for (int c = 0; c < 4; c++)
                $fdisplay(handle, "pedestal %0d %0d %.9e", r, c, pedestal[r][c]);
        for (int r = 0; r < 5; r++) begin
            $fdisplay(handle, "output_parasitic %0d 0 %.9e", r, output_parasitic[r]);
            $fdisplay(handle, "output_idle %0d 0 %.9e", r, output_idle[r]);
            $fdisplay(handle, "input_carry %0d 0 %.9e", r, input_carry[r]);
            $fdisplay(handle, "capacitance %0d 0 %.9e", r, capacitance[r]);
            $fdisplay(handle, "clamp_drop %0d 0 %.9e", r, clamp_drop[r]);
            $fdisplay(handle, "sensing_capacitance %0d 0 %.9e", r, sensing_capacitance[r]);
            $fdisplay(handle, "range_threshold %0d 0 %.9e", r, range_threshold[r]);
        end
        for (int k = 0; k < 15; k++)
            $fdisplay(handle, "flash_threshold %0d 0 %.9e", k, flash_threshold[k]);
        $fclose(handle);
    endtask

    // charge delivered into the slice that integrates now
    task automatic inject(input real charge);
        slice_charge += charge;
    endtask

    // transfer function of one range and CapID over one slice
    // The range output follows its capacitor down once the drop passes the idle level,
    // and the next capacitor pays back that output step as carry. A share of the last
    // slice's charge is read again through the input line and the splitter.
    function automatic real held_drop(input int r, input int c, input real charge, input real previous,
                                      input real previous_charge);
        real held;
        held = pedestal[r][c];
        held += gain[r][c] * charge;
        held += output_parasitic[r] * (previous > output_idle[r] ? previous - output_idle[r] : 0.0) / capacitance[r];
        held += input_carry[r] * gain[r][c] * previous_charge;
        held = held < clamp_drop[r] ? held : clamp_drop[r];
        return held;
    endfunction

    // drop at the flash input, after sharing with sensing paths precharged to the window top
    function automatic real seen_drop(input int r, input real held);
        return held + sensing_capacitance[r] / (capacitance[r] + sensing_capacitance[r]) * (range_threshold[r] - held);
    endfunction

    function automatic logic range_above(input int r, input real held);
        return held > range_threshold[r];
    endfunction

    function automatic logic flash_above(input int k, input int r, input real held);
        return seen_drop(r, held) > flash_threshold[k];
    endfunction

    // the phase one-hots are steady in mid-period
    always @(negedge clk) begin
        integrating <= integrate;
        resetting <= reset_cap;

        for (int c = 0; c < 4; c++) begin
            if (compare[c])
                for (int r = 0; r < 5; r++)
                    above[r] <= range_above(r, drop[r][c]);
            if (digitize[c])
                for (int k = 0; k < 15; k++)
                    therm[k] <= flash_above(k, selected_range(range_select), drop[selected_range(range_select)][c]);
        end
    end

    // end of a slice
    always @(posedge clk) begin
        for (int c = 0; c < 4; c++) begin
            if (resetting[c])
                for (int r = 0; r < 5; r++)
                    drop[r][c] = 0.0;
            if (integrating[c]) begin
                for (int r = 0; r < 5; r++)
                    drop[r][c] = held_drop(r, c, slice_charge, last_drop[r], last_charge);
                for (int r = 0; r < 5; r++)
                    last_drop[r] = drop[r][c];
                last_charge = slice_charge;
            end
        end
        slice_charge = 0.0;
    end

    function automatic int selected_range(input logic [4:0] select);
        for (int r = 0; r < 5; r++)
            if (select[r])
                return r;
        return 0;
    endfunction

endmodule
