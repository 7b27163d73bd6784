// Stretch core and comparator model
`timescale 1ns/1fs

module ds_model_core (
    input  logic charge,
    input  logic discharge,
    input  logic reset_cap,
    output logic comp
);

    import ds_model_parameters::*;

    localparam real NS = 1e-9;

    // CAP follows (C + Cx) dV/dt = I_source - g_source (V - V0) while charging and
    // C dV/dt = -(I_sink + g_sink (V - V0)) while discharging, with V0 = v_ref. Each piece is
    // solved in closed form from the time and level at which it began. CAP steps by stop_step
    // when the sink closes, which stands for the charge that the switches and the comparator's
    // well follower move at the stop.
    real  start_time;
    real  start_level;
    real  drive;
    real  conductance;
    real  capacitance;
    logic source_on;
    logic sink_on;
    logic above;
    int   crossing_generation;
    int   crossing_due;
    int   output_generation;
    int   output_due;

    function automatic real now();
        return $realtime * NS;
    endfunction

    function automatic real threshold();
        return v_ref - preset + offset;
    endfunction

    function automatic real level_at(real time_s);
        real elapsed;
        real settled;
        elapsed = time_s - start_time;
        if (drive == 0.0 && conductance == 0.0)
            return start_level;
        if (conductance == 0.0)
            return start_level + drive * elapsed / capacitance;
        settled = v_ref + drive / conductance;
        return settled + (start_level - settled) * $exp(-conductance * elapsed / capacitance);
    endfunction

    function automatic real cap_voltage();
        return level_at(now());
    endfunction

    // Time from now until CAP reaches the threshold, or a negative number if it never does
    function automatic real time_to_threshold();
        real settled;
        real ratio;
        if (conductance == 0.0) begin
            if (drive == 0.0)
                return -1.0;
            return (threshold() - start_level) * capacitance / drive;
        end
        settled = v_ref + drive / conductance;
        ratio = (threshold() - settled) / (start_level - settled);
        if (ratio <= 0.0)
            return -1.0;
        return -capacitance / conductance * $ln(ratio);
    endfunction

    // Start a new piece of CAP from the present level
    task automatic begin_piece(input real level);
        real wait_s;
        start_time = now();
        start_level = reset_cap ? v_ref : level;
        drive = 0.0;
        conductance = 0.0;
        capacitance = c_discharge;
        if (!reset_cap) begin
            if (source_on) begin
                drive += i_source;
                conductance += g_source;
                capacitance = c_charge;
            end
            if (sink_on) begin
                drive -= i_sink;
                conductance += g_sink;
            end
        end

        crossing_generation += 1;
        set_above(level > threshold());
        wait_s = time_to_threshold();
        if (wait_s > 0.0)
            crossing_due <= #(wait_s / NS) crossing_generation;
    endtask

    // Move the comparator's decision and schedule its output
    task automatic set_above(input logic value);
        if (value === above)
            return;
        above = value;
        output_generation += 1;
        if (value)
            output_due <= #(comp_rise_delay / NS) output_generation;
        else
            output_due <= #(comp_fall_delay / NS) output_generation;
    endtask

    initial begin
        load();
        source_on = 0;
        sink_on = 0;
        above = 1'bx;
        comp = 1;
        crossing_generation = 0;
        crossing_due = 0;
        output_generation = 0;
        output_due = 0;
        begin_piece(v_ref);
        comp = above;
    end

    // Switch the source and the sink a driver delay after their commands
    always @(charge)
        source_on <= #((charge ? source_on_delay : source_off_delay) / NS) charge;

    always @(discharge)
        sink_on <= #(sink_delay / NS) discharge;

    always @(source_on)
        begin_piece(cap_voltage());

    always @(sink_on)
        begin_piece(cap_voltage() + (sink_on ? stop_step : 0.0));

    // Hold CAP at VREF while reset, and release it to its rest level
    always @(reset_cap)
        begin_piece(reset_cap ? v_ref : v_rest);

    // Cross the threshold unless a later piece has replaced this one
    always @(crossing_due)
        if (crossing_due == crossing_generation)
            set_above(!above);

    always @(output_due)
        if (output_due == output_generation)
            comp = above;

endmodule
