// Frames of the model and the sequencer
`timescale 1ns/1fs

module model_frames;

    localparam real PERIOD = 4.0;
    localparam real FIRST_EDGE = 2.05;
    localparam real RESET_RELEASE = 12.0;
    localparam real PULSE = 1.0;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       photon = 0;
    logic       arm;
    logic       reset_cap;
    logic       stopped;
    logic       comp;
    logic [4:0] code;
    logic       valid;
    logic       overflow;

    string path;
    bit    quiet;
    int    file;
    real   photon_times [$];
    real   time_ns;
    real   last_ns;

    ds_model #(.SEED(11)) model (
        .photon    (photon),
        .clk       (clk),
        .arm       (arm),
        .reset_cap (reset_cap),
        .stopped   (stopped),
        .comp      (comp)
    );

    ds_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .stopped   (stopped),
        .comp      (comp),
        .arm       (arm),
        .reset_cap (reset_cap),
        .code      (code),
        .valid     (valid),
        .overflow  (overflow)
    );

    // Run the 250 MHz clock with its first rising edge at 2.05 ns
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        forever #(PERIOD / 2) clk = !clk;
    end

    initial #(RESET_RELEASE) rst_n = 1;

    // Read the photon times in ns, one a line, in rising order
    initial begin
        quiet = $test$plusargs("quiet");
        if (!$value$plusargs("photons=%s", path))
            $fatal(1, "model_frames: no photon file, give +photons=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_frames: cannot open %s", path);
        last_ns = 0.0;
        while ($fscanf(file, "%g", time_ns) == 1) begin
            if (time_ns <= last_ns + PULSE)
                $fatal(1, "model_frames: photon at %.4f ns is not after the last one's pulse", time_ns);
            photon_times.push_back(time_ns);
            last_ns = time_ns;
        end
        if (!$feof(file))
            $fatal(1, "model_frames: %s holds a line that is not a time", path);
        $fclose(file);
        if (photon_times.size() == 0)
            $fatal(1, "model_frames: %s holds no photon", path);
        $display("model_frames: %0d photons", photon_times.size());

        // Drive 1 ns photon pulses
        foreach (photon_times[index]) begin
            #(photon_times[index] - $realtime) photon = 1;
            #(PULSE) photon = 0;
        end
        #200 $finish;
    end

    // Report the events that the post-processing needs
    always @(posedge clk)
        if (valid)
            $display("code %.4f %0d %0d", $realtime, code, overflow);

    always @(posedge stopped)
        if (!quiet)
            $display("stop %.4f", $realtime);

    always @(negedge comp)
        if (!quiet)
            $display("trip %.4f", $realtime);

endmodule
