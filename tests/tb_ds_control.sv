// Sequencer testbench
`timescale 1ns/1ps

module tb_control;

    logic clk = 1'b0, rst_n = 1'b1, stopped = 1'b0, comp = 1'b1;
    logic arm, reset_cap, valid, overflow;
    logic [4:0] code;
    int failures = 0;
    bit valid_before = 1'b0;
    logic done_arm, done_reset_cap;
    int reset_run = 0, last_reset = 0;

    ds_control dut (.*);

    always #2 clk = ~clk;

    // window model: stop on a chosen edge after arming, clear when arm falls
    real stop_time;
    task automatic photon_frame(input int stop_clocks, input real stretch_ns, input bit never_falls,
                                output int got_code, output bit got_overflow, output int clocks_to_valid);
        wait (arm === 1'b1);
        repeat (stop_clocks - 1) @(posedge clk);
        #1.3;
        @(posedge clk);
        stop_time = $realtime;
        #0.6 stopped = 1'b1;
        fork
            begin
                if (!never_falls) begin
                    #(stretch_ns - 0.6) comp = 1'b0;
                end
            end
            begin
                wait (valid === 1'b1);
            end
        join_any
        wait (valid === 1'b1);
        got_code = code;
        got_overflow = overflow;
        clocks_to_valid = int'(($realtime - stop_time) / 4.0);
        wait (arm === 1'b0);
        #0.3 stopped = 1'b0;
        @(posedge clk);
        #0.5 comp = 1'b1;
        disable fork;
    endtask

    task automatic check(input string name, input bit ok);
        if (ok) $display("PASS %s", name);
        else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    int got, clocks, frame_clocks;
    bit ovf;
    int arm_high;
    real arm_rise;

    initial begin
        $display("reset test");
        #0.5 rst_n = 1'b0;
        #0.5;
        $display("  at reset: arm %b reset_cap %b code %b valid %b overflow %b", arm, reset_cap, code, valid, overflow);
        check("outputs known during reset", (^{arm, reset_cap, code, valid, overflow}) !== 1'bx);
        check("reset switch closed during reset", reset_cap === 1'b1 && {arm, code, valid, overflow} === 0);
        #10 rst_n = 1'b1;
        #0.5;
        check("outputs known after reset", (^{arm, reset_cap, code, valid, overflow}) !== 1'bx);
        check("reset switch still closed after reset", reset_cap === 1'b1 && arm === 1'b0);
        @(posedge clk); #0.1;
        check("reset step holds on the first clock", reset_cap === 1'b1 && arm === 1'b0);
        @(posedge clk); #0.1;
        check("arm rises as the reset switch opens on the second clock", reset_cap === 1'b0 && arm === 1'b1);

        $display("code sweep");
        for (int n = 0; n <= 18; n++) begin
            photon_frame(4, 4.0 * n + 2.0, 1'b0, got, ovf, clocks);
            check($sformatf("fall after %0d clocks gives code %0d (got %0d, overflow %0d, valid at stop+%0d)", n, n, got, ovf, clocks), got == n && !ovf);
        end

        $display("reset step after a conversion");
        photon_frame(4, 4.0 * 5 + 2.0, 1'b0, got, ovf, clocks);
        check("reset switch closes as arm falls at the done step", done_arm === 1'b0 && done_reset_cap === 1'b1);
        wait (arm === 1'b1);
        #0.2;
        check($sformatf("reset after a conversion lasts two clocks (got %0d)", last_reset), last_reset == 2);

        $display("fall at the 21st clock");
        photon_frame(4, 4.0 * 18 + 3.9, 1'b0, got, ovf, clocks);
        check($sformatf("late fall gives code 18 without overflow (got %0d, overflow %0d, valid at stop+%0d)", got, ovf, clocks), got == 18 && !ovf && clocks == 21);
        photon_frame(4, 4.0 * 19 + 0.5, 1'b0, got, ovf, clocks);
        check($sformatf("fall after 19 clocks overflows (got %0d, overflow %0d)", got, ovf), got == 31 && ovf);

        $display("comparator never falls");
        photon_frame(4, 0.0, 1'b1, got, ovf, clocks);
        check($sformatf("overflow with full-scale code (got %0d, overflow %0d, valid at stop+%0d)", got, ovf, clocks), got == 31 && ovf && clocks == 21);
        @(posedge clk); #0.1;
        check("code and overflow hold after valid", code == 31 && overflow === 1'b1 && valid === 1'b0);

        $display("longest frame at 10 MS/s");
        wait (arm === 1'b1);
        arm_rise = $realtime;
        photon_frame(2, 0.0, 1'b1, got, ovf, clocks);
        wait (arm === 1'b1);
        frame_clocks = int'(($realtime - arm_rise) / 4.0);
        check($sformatf("stop 2 clocks after arming and the timeout close the frame in 25 clocks (got %0d)", frame_clocks), frame_clocks == 25 && ovf);

        $display("armed timeout");
        wait (arm === 1'b1);
        #0.1;
        arm_high = 0;
        while (arm === 1'b1 && arm_high < 300) begin
            @(posedge clk); #0.1;
            arm_high++;
        end
        check($sformatf("arm drops after %0d clocks", arm_high), arm_high == 255);
        check("reset switch closes as arm drops", reset_cap === 1'b1 && valid === 1'b0);
        wait (arm === 1'b1);
        #0.2;
        check($sformatf("reset after the timeout lasts two clocks (got %0d)", last_reset), last_reset == 2);
        check("no code after the timeout", valid === 1'b0 && reset_cap === 1'b0);

        $display("normal frame after timeout");
        photon_frame(4, 4.0 * 7 + 1.0, 1'b0, got, ovf, clocks);
        check($sformatf("code 7 after a timeout (got %0d)", got), got == 7 && !ovf);

        $display("asynchronous reset mid-frame");
        wait (arm === 1'b1);
        @(posedge clk); #1 rst_n = 1'b0;
        #0.5;
        check("rst_n clears the outputs and closes the reset switch", {arm, code, valid, overflow} === 0 && reset_cap === 1'b1);
        #5 rst_n = 1'b1;
        @(posedge clk); #0.1;
        @(posedge clk); #0.1;
        check("arm returns two clocks after rst_n", arm === 1'b1 && reset_cap === 1'b0);

        $display("RESULT failures %0d", failures);
        $finish;
    end

    // watch valid, the done step and the length of every reset step
    always @(posedge clk) begin
        #0.1;
        if (valid && valid_before) begin
            $display("FAIL valid high for two clocks at %0t", $realtime);
            failures++;
        end
        if (arm === 1'b1 && reset_cap !== 1'b0) begin
            $display("FAIL arm high with reset_cap %b at %0t", reset_cap, $realtime);
            failures++;
        end
        if (valid === 1'b1) begin
            done_arm = arm;
            done_reset_cap = reset_cap;
        end
        if (reset_cap === 1'b1) begin
            reset_run++;
        end else if (reset_run != 0) begin
            last_reset = reset_run;
            reset_run = 0;
        end
        valid_before = valid;
    end
endmodule
