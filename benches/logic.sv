// Sequencer bench around the model
`timescale 1ns/1fs

module logic_bench;

    localparam real PERIOD = 4.0;
    localparam real FIRST_EDGE = 2.05;
    localparam real RESET_RELEASE = 12.0;
    localparam real PULSE = 1.0;
    localparam real LSB = PERIOD / 14.0;
    localparam int  TIMEOUT_CLOCK = 21;
    localparam int  LAST_COUNT = TIMEOUT_CLOCK - 3;
    localparam int  FULL_SCALE = 31;
    localparam int  ARMED_CLOCKS = 255;
    localparam int  FRAME_CLOCKS = 25;
    localparam int  RANDOM_FRAMES = 1000;
    localparam int  RANDOM_WAIT_CLOCKS = 3;
    localparam int  BURSTS = 4;
    localparam int  BURST_FRAMES = 20;
    localparam int  BURST_OVERFLOW = 10;
    localparam int  GUARD_CLOCKS = 300;
    localparam int  SHOWN = 10;
    localparam real MONOTONIC_SIGMAS = 6.0;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       photon = 0;
    logic       arm;
    logic       reset_cap;
    logic       stopped;
    logic       comp;
    logic       control_comp;
    logic [4:0] code;
    logic       valid;
    logic       overflow;

    // The comparator that the sequencer sees can be held high, or dropped at a chosen time,
    // to stand for a comparator that falls late or never.
    bit comp_held = 0;
    bit held_level = 1;
    assign control_comp = comp_held ? held_level : comp;

    ds_model #(.SEED(3)) model (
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

    initial #(RESET_RELEASE) rst_n = 1;

    initial begin
        #2.0e7;
        $fatal(1, "logic: the bench did not finish in 20 ms");
    end

    // Checks
    int failures = 0;

    task automatic check(input bit ok, input string text);
        if (ok) begin
            $display("PASS %s", text);
        end else begin
            failures++;
            $display("FAIL %s", text);
        end
    endtask

    // Random draws
    int seed = 20;

    function automatic real phase();
        return PERIOD * $dist_uniform(seed, 1, 999999) / 1.0e6;
    endfunction

    // Clock edges
    int  edges = 0;
    real edge_at [$];

    always @(posedge clk) begin
        edge_at.push_back($realtime);
        edges++;
    end

    // Photon that opens the frame, as the window takes it
    bit  photon_seen = 0;
    real photon_at = 0.0;

    always @(posedge photon)
        if (arm === 1'b1 && !photon_seen) begin
            photon_seen = 1;
            photon_at = $realtime;
        end

    always @(negedge arm)
        photon_seen = 0;

    // Stop edge and comparator fall
    int  stops = 0;
    bit  frame_open = 0;
    int  stop_edge = 0;
    real fall_at = -1.0;

    always @(posedge stopped) begin
        stops++;
        frame_open = 1;
        stop_edge = edges - 1;
    end

    always @(negedge control_comp)
        fall_at = $realtime;

    // Frame results
    string label = "";
    bit    untouched = 1;
    int    frames_closed = 0;
    int    valids = 0;
    int    last_code = 0;
    bit    last_overflow = 0;
    int    last_stop_clock = 0;
    int    last_valid_clock = 0;
    real   intervals [$];
    int    codes [$];
    string names [$];

    // Judge every code against the count that the clock edges between the stop and the
    // comparator fall give, with the synchroniser's two clocks of latency. The stop edge is
    // taken as the last edge before stopped rises, so the interval must also lie within the
    // clock that follows one arming delay.
    task automatic close_frame();
        int  clock;
        int  count;
        int  expected_code;
        int  expected_clock;
        bit  expected_overflow;
        bit  fell;
        bit  ok;
        real interval;
        real arming;

        clock = edges - 1;
        fell = fall_at > edge_at[stop_edge];
        count = 0;
        for (int index = stop_edge + 1; index <= clock; index++)
            if (!fell || edge_at[index] < fall_at)
                count++;
        expected_overflow = count > LAST_COUNT;
        expected_code = expected_overflow ? FULL_SCALE : count;
        expected_clock = stop_edge + (expected_overflow ? TIMEOUT_CLOCK : count + 3);
        interval = edge_at[stop_edge] - photon_at;
        arming = ds_model_parameters::arming_delay * 1.0e9;

        ok = code === expected_code[4:0] && overflow === expected_overflow && clock == expected_clock
             && arm === 1'b0 && reset_cap === 1'b1 && interval >= arming && interval < arming + PERIOD;
        check(ok, $sformatf("%s: interval %.3f ns, %0d clocks high, code %0d overflow %0d at stop+%0d, arm %b reset_cap %b (expected code %0d overflow %0d at stop+%0d)",
                            label, interval, count, code, overflow, clock - stop_edge, arm, reset_cap,
                            expected_code, expected_overflow, expected_clock - stop_edge));

        if (untouched) begin
            intervals.push_back(interval);
            codes.push_back(code);
            names.push_back(label);
        end
        last_code = code;
        last_overflow = overflow;
        last_stop_clock = stop_edge;
        last_valid_clock = clock;
        frame_open = 0;
        frames_closed++;
    endtask

    int strays = 0;

    always @(negedge clk) begin
        if (valid === 1'b1) begin
            valids++;
            if (frame_open) begin
                close_frame();
            end else begin
                strays++;
                if (strays <= SHOWN)
                    $display("  code %0d at clock %0d without a stop", code, edges - 1);
            end
        end else if (frame_open && edges - 1 > stop_edge + TIMEOUT_CLOCK) begin
            check(0, $sformatf("%s: no code %0d clocks after the stop", label, TIMEOUT_CLOCK + 1));
            last_code = -1;
            last_overflow = 0;
            last_stop_clock = stop_edge;
            last_valid_clock = -1;
            frame_open = 0;
            frames_closed++;
        end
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

    // Watch the outputs on every clock
    int  unknown_clocks = 0;
    int  switch_clashes = 0;
    int  long_valids = 0;
    int  short_resets = 0;
    int  resets = 0;
    bit  valid_before = 0;
    bit  arm_before = 0;
    int  arm_fall_clock = -1;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (unknown_bits({arm, reset_cap, code, valid, overflow}) != 0) begin
                unknown_clocks++;
                if (unknown_clocks <= SHOWN)
                    $display("  unknown output at clock %0d: arm %b reset_cap %b code %b valid %b overflow %b",
                             edges - 1, arm, reset_cap, code, valid, overflow);
            end
            if (reset_cap !== !arm) begin
                switch_clashes++;
                if (switch_clashes <= SHOWN)
                    $display("  arm %b with reset_cap %b at clock %0d", arm, reset_cap, edges - 1);
            end
            if (valid === 1'b1 && valid_before) begin
                long_valids++;
                if (long_valids <= SHOWN)
                    $display("  valid high for a second clock at clock %0d", edges - 1);
            end
            if (arm === 1'b0 && arm_before)
                arm_fall_clock = edges - 1;
            if (arm === 1'b1 && !arm_before && arm_fall_clock >= 0) begin
                resets++;
                if (edges - 1 - arm_fall_clock != 2) begin
                    short_resets++;
                    if (short_resets <= SHOWN)
                        $display("  reset step of %0d clocks before clock %0d", edges - 1 - arm_fall_clock, edges - 1);
                end
            end
            valid_before = valid === 1'b1;
            arm_before = arm === 1'b1;
        end
    end

    // Stimulus helpers
    task automatic send_photon(input real width);
        photon = 1;
        #(width) photon = 0;
    endtask

    task automatic await_arm(input bit level);
        fork : arming
            wait (arm === level);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable arming;
        if (arm !== level)
            check(0, $sformatf("%s: arm not %b after %0d clocks", label, level, GUARD_CLOCKS));
    endtask

    task automatic await_close(input int target);
        fork : guard
            wait (frames_closed >= target);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable guard;
        if (frames_closed < target)
            check(0, $sformatf("%s: no code %0d clocks after the photon", label, GUARD_CLOCKS));
    endtask

    // Send one photon at a random phase a few clocks after arm rises
    task automatic random_frame(input string name);
        int  target;
        real delay;
        label = name;
        await_arm(1);
        target = frames_closed + 1;
        delay = PERIOD * $dist_uniform(seed, 0, RANDOM_WAIT_CLOCKS) + phase();
        #(delay) send_photon(PULSE);
        await_close(target);
    endtask

    // Hold the comparator high until a chosen time after the stop edge
    task automatic late_fall_frame(input real clocks, input int want_code, input bit want_overflow);
        int  target;
        int  stops_before;
        int  want_clock;
        label = $sformatf("comparator falling %.2f clocks after the stop", clocks);
        await_arm(1);
        untouched = 0;
        comp_held = 1;
        held_level = 1;
        target = frames_closed + 1;
        stops_before = stops;
        #(phase()) send_photon(PULSE);
        fork : stopping
            wait (stops > stops_before);
            #(GUARD_CLOCKS * PERIOD);
        join_any
        disable stopping;
        if (stops > stops_before)
            #(edge_at[stop_edge] + clocks * PERIOD - $realtime) held_level = 0;
        await_close(target);
        want_clock = want_overflow ? TIMEOUT_CLOCK : want_code + 3;
        check(last_code == want_code && last_overflow == want_overflow && last_valid_clock - last_stop_clock == want_clock,
              $sformatf("fall %.2f clocks after the stop gives code %0d overflow %0d at stop+%0d (expected code %0d overflow %0d at stop+%0d)",
                        clocks, last_code, last_overflow, last_valid_clock - last_stop_clock, want_code, want_overflow, want_clock));
        comp_held = 0;
        untouched = 1;
    endtask

    // Directed and random frames
    int  rise_clock;
    int  fall_clock;
    int  stops_before;
    int  valids_before;
    int  first_frame;
    int  armed_high;
    real burst_phase;
    real photon_time;
    real arming_ns;

    initial begin
        $display("logic: random frames");
        for (int frame = 0; frame < RANDOM_FRAMES; frame++)
            random_frame($sformatf("frame %0d", frame));

        $display("logic: comparator falls near the timeout");
        late_fall_frame(17.5, 17, 0);
        late_fall_frame(18.5, 18, 0);
        late_fall_frame(18.95, 18, 0);
        late_fall_frame(19.05, FULL_SCALE, 1);
        late_fall_frame(20.5, FULL_SCALE, 1);
        random_frame("frame after the late falls");

        $display("logic: overflow");
        untouched = 0;
        comp_held = 1;
        held_level = 1;
        random_frame("comparator held high");
        comp_held = 0;
        untouched = 1;
        random_frame("frame after the held comparator");

        // The sink command is forced off inside the model, so CAP stays above the trip until
        // the reset switch closes.
        untouched = 0;
        force model.discharge = 1'b0;
        random_frame("sink held off");
        await_arm(1);
        release model.discharge;
        untouched = 1;
        random_frame("frame after the sink was held off");

        $display("logic: armed timeout");
        for (int round = 1; round <= 2; round++) begin
            await_arm(1);
            rise_clock = edges - 1;
            stops_before = stops;
            valids_before = valids;
            fork : dark
                wait (arm === 1'b0);
                #(GUARD_CLOCKS * PERIOD);
            join_any
            disable dark;
            fall_clock = edges - 1;
            @(negedge clk);
            armed_high = fall_clock - rise_clock;
            check(arm === 1'b0 && armed_high == ARMED_CLOCKS,
                  $sformatf("timeout %0d: arm falls %0d clocks after it rose (expected %0d)", round, armed_high, ARMED_CLOCKS));
            check(reset_cap === 1'b1 && stops == stops_before && valids == valids_before,
                  $sformatf("timeout %0d: reset switch closes with arm, without a stop or a code", round));
            await_arm(1);
            check(edges - 1 - fall_clock == 2,
                  $sformatf("timeout %0d: arm rises again after %0d clocks (expected 2)", round, edges - 1 - fall_clock));
        end
        random_frame("frame after the armed timeouts");

        // Aim the photon half a clock ahead of the last armed edge less the arming delay
        $display("logic: stop on the last armed clock");
        arming_ns = ds_model_parameters::arming_delay * 1.0e9;
        await_arm(1);
        rise_clock = edges - 1;
        photon_time = edge_at[rise_clock] + (ARMED_CLOCKS - 1) * PERIOD - arming_ns - PERIOD / 2;
        label = "stop on the last armed clock";
        first_frame = frames_closed;
        #(photon_time - $realtime) send_photon(PULSE);
        await_close(first_frame + 1);
        check(last_stop_clock - rise_clock == ARMED_CLOCKS - 1 && frames_closed == first_frame + 1 && !last_overflow,
              $sformatf("stop %0d clocks after arm rose converts (expected %0d)", last_stop_clock - rise_clock, ARMED_CLOCKS - 1));

        // A frame closes half a clock after valid rises, and arm rises a clock and a half later
        $display("logic: photons while disarmed");
        random_frame("frame before a photon in the reset step");
        stops_before = stops;
        valids_before = valids;
        #(1.0);
        check(arm === 1'b0, $sformatf("photon at %.3f ns falls in the reset step (arm %b)", $realtime, arm));
        send_photon(PULSE);
        await_arm(1);
        repeat (4) @(negedge clk);
        check(stops == stops_before && valids == valids_before,
              "photon in the reset step gives no stop and no code");
        random_frame("frame after a photon in the reset step");

        stops_before = stops;
        valids_before = valids;
        #(4.0);
        check(arm === 1'b0, $sformatf("long photon at %.3f ns rises in the reset step (arm %b)", $realtime, arm));
        photon = 1;
        await_arm(1);
        #(PERIOD) photon = 0;
        repeat (4) @(negedge clk);
        check(stops == stops_before && valids == valids_before,
              "photon rising in the reset step and held past arming gives no stop and no code");
        random_frame("frame after a photon held past arming");

        // One photon every frame period, with the burst's phase drawn at random
        $display("logic: back-to-back frames at 10 MS/s");
        for (int burst = 0; burst < BURSTS; burst++) begin
            await_arm(1);
            first_frame = frames_closed;
            stops_before = stops;
            valids_before = valids;
            burst_phase = phase();
            #(burst_phase);
            for (int frame = 0; frame < BURST_FRAMES; frame++) begin
                comp_held = burst == 1 && frame == BURST_OVERFLOW;
                held_level = 1;
                untouched = !comp_held;
                label = $sformatf("burst %0d frame %0d", burst, frame);
                if (comp_held)
                    label = {label, " with the comparator held high"};
                send_photon(PULSE);
                #(FRAME_CLOCKS * PERIOD - PULSE);
            end
            comp_held = 0;
            untouched = 1;
            await_close(first_frame + BURST_FRAMES);
            for (int missing = frames_closed - first_frame; missing < BURST_FRAMES; missing++)
                check(0, $sformatf("burst %0d: photon %0d of %0d gives no code", burst, missing + 1, BURST_FRAMES));
            check(frames_closed - first_frame == BURST_FRAMES && stops - stops_before == BURST_FRAMES
                  && valids - valids_before == BURST_FRAMES,
                  $sformatf("burst %0d at phase %.3f ns: %0d photons give %0d stops and %0d codes",
                            burst, burst_phase, BURST_FRAMES, stops - stops_before, valids - valids_before));
        end

        $display("logic: codes against the interval");
        judge_codes();

        $display("logic: output watch");
        check(unknown_clocks == 0, $sformatf("outputs known on every clock after reset (%0d clocks with an unknown bit)", unknown_clocks));
        check(switch_clashes == 0, $sformatf("reset switch open exactly while armed (%0d clocks otherwise)", switch_clashes));
        check(long_valids == 0, $sformatf("valid one clock wide (%0d longer)", long_valids));
        check(short_resets == 0 && resets > 0, $sformatf("reset step of two clocks between frames (%0d of %0d otherwise)", short_resets, resets));
        check(strays == 0, $sformatf("no code without a stop (%0d)", strays));

        $display("failures %0d", failures);
        $finish(0);
    end

    // Judge the untouched frames against the interval
    // The offset of the run is taken out first, and codes only need to rise over interval steps
    // larger than the model's jitter, because the jitter can swap two close intervals.
    task judge_codes();
        real   offset;
        real   residual;
        real   worst;
        real   margin;
        real   shortest;
        real   longest;
        int    order [$];
        int    index;
        int    slot;
        int    lower;
        int    highest_below;
        int    misses;
        int    lowest_code;
        int    highest_code;
        bit    seen [0:31];

        if (codes.size() == 0) begin
            repeat (4)
                check(0, "no untouched frame gave a code to judge against the interval");
            return;
        end

        offset = 0.0;
        foreach (codes[frame])
            offset += codes[frame] - intervals[frame] / LSB;
        offset /= codes.size();

        worst = 0.0;
        misses = 0;
        foreach (codes[frame]) begin
            residual = codes[frame] - intervals[frame] / LSB - offset;
            if (residual < 0.0)
                residual = -residual;
            if (residual > worst)
                worst = residual;
            if (residual > 1.0) begin
                misses++;
                check(0, $sformatf("%s: code %0d is %.2f LSB from the line at %.3f ns", names[frame], codes[frame], residual, intervals[frame]));
            end
        end
        if (misses == 0)
            check(codes.size() > 0, $sformatf("%0d codes within 1 LSB of %.0f ps of the line, worst %.2f LSB, offset %.2f LSB",
                                              codes.size(), LSB * 1.0e3, worst, offset));

        // Sort the frames by interval
        foreach (codes[frame]) begin
            slot = order.size();
            while (slot > 0 && intervals[order[slot - 1]] > intervals[frame])
                slot--;
            order.insert(slot, frame);
        end

        margin = MONOTONIC_SIGMAS * $sqrt(2.0) * ds_model_parameters::jitter_rms * 1.0e9;
        misses = 0;
        lower = 0;
        highest_below = -1;
        for (int place = 0; place < order.size(); place++) begin
            index = order[place];
            while (intervals[order[lower]] < intervals[index] - margin) begin
                if (codes[order[lower]] > highest_below)
                    highest_below = codes[order[lower]];
                lower++;
            end
            if (codes[index] < highest_below) begin
                misses++;
                check(0, $sformatf("%s: code %0d at %.3f ns is below code %0d of a shorter interval",
                                   names[index], codes[index], intervals[index], highest_below));
            end
        end
        if (misses == 0)
            check(codes.size() > 0, $sformatf("codes never fall as the interval grows by more than %.0f ps", margin * 1.0e3));

        shortest = intervals[order[0]];
        longest = intervals[order[order.size() - 1]];
        check(longest - shortest > 0.95 * PERIOD,
              $sformatf("intervals span %.3f to %.3f ns, over 95 %% of a clock", shortest, longest));

        foreach (seen[value])
            seen[value] = 0;
        lowest_code = codes[0];
        highest_code = codes[0];
        foreach (codes[frame]) begin
            seen[codes[frame]] = 1;
            if (codes[frame] < lowest_code)
                lowest_code = codes[frame];
            if (codes[frame] > highest_code)
                highest_code = codes[frame];
        end
        misses = 0;
        for (int value = lowest_code; value <= highest_code; value++)
            if (!seen[value])
                misses++;
        check(misses == 0 && highest_code > lowest_code,
              $sformatf("every code from %0d to %0d appears (%0d missing)", lowest_code, highest_code, misses));
    endtask

endmodule
