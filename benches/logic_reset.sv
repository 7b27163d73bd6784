// Reset test of the sequencer
`timescale 1ns/1fs

module logic_reset;

    localparam real PERIOD = 4.0;
    localparam real FIRST_EDGE = 2.05;
    localparam real PULSE = 1.0;
    localparam real UNKNOWN_SPELL = 10.0;
    localparam int  RESET_CLOCKS = 3;
    localparam int  FIRST_FRAMES = 8;
    localparam int  LAST_FRAMES = 4;
    localparam int  GUARD_CLOCKS = 300;
    localparam int  SHOWN = 10;

    logic       clk = 0;
    logic       rst_n = 1'bx;
    logic       photon = 0;
    logic       arm;
    logic       reset_cap;
    logic       stopped;
    logic       comp;
    logic [4:0] code;
    logic       valid;
    logic       overflow;

    // Inputs of the sequencer, driven unknown before each reset
    bit   inputs_unknown = 1;
    bit   comp_held = 0;
    logic control_clk;
    logic control_stopped;
    logic control_comp;

    assign control_clk = inputs_unknown ? 1'bx : clk;
    assign control_stopped = inputs_unknown ? 1'bx : stopped;
    assign control_comp = inputs_unknown ? 1'bx : comp_held ? 1'b1 : comp;

    ds_model #(.SEED(5)) model (
        .photon    (photon),
        .clk       (clk),
        .arm       (arm),
        .reset_cap (reset_cap),
        .stopped   (stopped),
        .comp      (comp)
    );

    ds_control control (
        .clk       (control_clk),
        .rst_n     (rst_n),
        .stopped   (control_stopped),
        .comp      (control_comp),
        .arm       (arm),
        .reset_cap (reset_cap),
        .code      (code),
        .valid     (valid),
        .overflow  (overflow)
    );

    // Run the 250 MHz clock
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        forever #(PERIOD / 2) clk = !clk;
    end

    initial begin
        #1.0e6;
        $fatal(1, "logic_reset: the test did not finish in 1 ms");
    end

    // Count x and z bits
    // $isunknown reports some known concatenations as unknown in this Icarus, so the bits are
    // compared one by one.
    function automatic int unknown_bits(input logic [8:0] value);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz)
                count++;
        return count;
    endfunction

    // Sample the outputs on both edges of the clock while counting
    bit counting = 0;
    int unknown_outputs = 0;
    int window_unknown = 0;
    int window_samples = 0;
    int shown = 0;

    task automatic sample();
        int bits;
        bits = unknown_bits({arm, reset_cap, code, valid, overflow});
        window_unknown += bits;
        window_samples++;
        if (bits != 0 && shown < SHOWN) begin
            shown++;
            $display("  at %.3f ns: arm %b reset_cap %b code %b valid %b overflow %b",
                     $realtime, arm, reset_cap, code, valid, overflow);
        end
    endtask

    always @(clk)
        if (counting)
            sample();

    task automatic close_window(input string name);
        if (window_unknown == 0)
            $display("PASS %s: no unknown output bit over %0d clock edges", name, window_samples);
        else
            $display("FAIL %s: %0d unknown output bits over %0d clock edges", name, window_unknown, window_samples);
        unknown_outputs += window_unknown;
        window_unknown = 0;
        window_samples = 0;
    endtask

    // Drive every input unknown, then assert and release rst_n
    task automatic reset_from_unknown(input string name);
        counting = 0;
        inputs_unknown = 1;
        rst_n = 1'bx;
        #(UNKNOWN_SPELL);
        rst_n = 0;
        counting = 1;
        #(0.1) sample();
        @(posedge clk);
        inputs_unknown = 0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #(PERIOD / 4) rst_n = 1;
        close_window(name);
    endtask

    // Random draws
    int seed = 9;

    function automatic real phase();
        return PERIOD * $dist_uniform(seed, 1, 999999) / 1.0e6;
    endfunction

    task automatic send_photon();
        #(PERIOD * $dist_uniform(seed, 0, 3) + phase());
        photon = 1;
        #(PULSE) photon = 0;
    endtask

    task automatic wait_for(input string name, input bit level);
        fork : guard
            wait (arm === level);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable guard;
        if (arm !== level)
            $display("  %s: arm still %b after %0d clocks", name, arm, GUARD_CLOCKS);
    endtask

    // One frame, counted until arm rises again
    task automatic frame(input string name);
        wait_for(name, 1);
        send_photon();
        fork : conversion
            wait (valid === 1'b1);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable conversion;
        if (valid === 1'b1)
            $display("  %s: code %0d overflow %0d", name, code, overflow);
        else
            $display("  %s: no code", name);
        wait_for(name, 0);
        wait_for(name, 1);
        close_window(name);
    endtask

    initial begin
        $display("logic_reset: first reset from unknown inputs");
        reset_from_unknown("first reset");

        $display("logic_reset: frames after the first reset");
        for (int index = 1; index <= FIRST_FRAMES; index++)
            frame($sformatf("frame %0d", index));
        comp_held = 1;
        frame("frame with the comparator held high");
        comp_held = 0;
        wait_for("armed timeout", 1);
        wait_for("armed timeout", 0);
        wait_for("armed timeout", 1);
        close_window("armed timeout");

        // Break into a frame during its count
        $display("logic_reset: second reset from unknown inputs during a count");
        wait_for("frame cut by the second reset", 1);
        send_photon();
        fork : stopping
            wait (stopped === 1'b1);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable stopping;
        repeat (3) @(posedge clk);
        close_window("frame cut by the second reset");
        reset_from_unknown("second reset");

        $display("logic_reset: frames after the second reset");
        for (int index = FIRST_FRAMES + 1; index <= FIRST_FRAMES + LAST_FRAMES; index++)
            frame($sformatf("frame %0d", index));

        $display("unknown_outputs %0d", unknown_outputs);
        $finish(0);
    end

endmodule
