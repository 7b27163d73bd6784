// Model parameters
`timescale 1ns/1fs

package ds_model_parameters;

    // core, in amperes, siemens, farads and volts
    real i_source;
    real g_source;
    real i_sink;
    real g_sink;
    real c_charge;
    real c_discharge;
    real v_ref;
    real v_rest;
    real stop_step;

    // comparator
    real preset;
    real offset;
    real comp_fall_delay;
    real comp_rise_delay;

    // switch drivers and window, in seconds
    real source_on_delay;
    real source_off_delay;
    real sink_delay;
    real arming_delay;
    real photon_to_charge;
    real clock_to_discharge;
    real clock_to_stopped;
    real jitter_rms;

    localparam int COUNT = 21;
    function automatic string name_of(int index);
        case (index)
            0 : return "i_source";
            1 : return "g_source";
            2 : return "i_sink";
            3 : return "g_sink";
            4 : return "c_charge";
            5 : return "c_discharge";
            6 : return "v_ref";
            7 : return "v_rest";
            8 : return "stop_step";
            9 : return "preset";
            10: return "offset";
            11: return "comp_fall_delay";
            12: return "comp_rise_delay";
            13: return "source_on_delay";
            14: return "source_off_delay";
            15: return "sink_delay";
            16: return "arming_delay";
            17: return "photon_to_charge";
            18: return "clock_to_discharge";
            19: return "clock_to_stopped";
            20: return "jitter_rms";
            default: return "";
        endcase
    endfunction

    bit loaded = 0;

    function automatic int lookup(string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of(index) == name)
                return index;
        return -1;
    endfunction

    // Read "name value" lines from the file named by +ds_params=FILE, once for all instances.
    function automatic void load();
        string path;
        string name;
        string line;
        real value;
        int file;
        int fields;
        int index;
        bit seen [COUNT];
        real values [COUNT];

        if (loaded)
            return;
        if (!$value$plusargs("ds_params=%s", path))
            $fatal(1, "ds_model: no parameter file, give +ds_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ds_model: cannot open parameter file %s", path);
        foreach (seen[index])
            seen[index] = 0;

        while ($fgets(line, file)) begin
            if (line.len() <= 1 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %g", name, value);
            if (fields != 2)
                $fatal(1, "ds_model: cannot read parameter line: %s", line);
            index = lookup(name);
            if (index < 0)
                $fatal(1, "ds_model: unknown parameter %s", name);
            if (seen[index])
                $fatal(1, "ds_model: parameter %s given twice", name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(file);

        foreach (seen[index])
            if (!seen[index])
                $fatal(1, "ds_model: parameter file %s lacks %s", path, name_of(index));

        // copy into the named values
        i_source = values[0];
        g_source = values[1];
        i_sink = values[2];
        g_sink = values[3];
        c_charge = values[4];
        c_discharge = values[5];
        v_ref = values[6];
        v_rest = values[7];
        stop_step = values[8];
        preset = values[9];
        offset = values[10];
        comp_fall_delay = values[11];
        comp_rise_delay = values[12];
        source_on_delay = values[13];
        source_off_delay = values[14];
        sink_delay = values[15];
        arming_delay = values[16];
        photon_to_charge = values[17];
        clock_to_discharge = values[18];
        clock_to_stopped = values[19];
        jitter_rms = values[20];
        check();
        loaded = 1;
    endfunction

    // Refuse values that no corner can give
    function automatic void check();
        if (i_source <= 0 || i_sink <= 0)
            $fatal(1, "ds_model: the source and sink currents must be positive");
        if (c_charge <= 0 || c_discharge <= 0)
            $fatal(1, "ds_model: the capacitances must be positive");
        if (comp_fall_delay < 0 || comp_rise_delay < 0 || source_on_delay < 0
            || source_off_delay < 0 || sink_delay < 0
            || photon_to_charge < 0 || clock_to_discharge < 0 || clock_to_stopped < 0)
            $fatal(1, "ds_model: a delay is negative");
        if (arming_delay < 0 || jitter_rms < 0)
            $fatal(1, "ds_model: the arming delay and the jitter must not be negative");
    endfunction

endpackage
