// Sequencer testbench
`timescale 1ns/1ps

module tb_control;

    logic clk = 1'b0, rst_n = 1'b1, stopped = 1'b0, comp = 1'b1;
    logic arm, reset_cap, valid, overflow;
    logic [4:0] code;
    int failures = 0;

    ds_control dut (.*);

    always #2 clk = ~clk;

    // window model: stop on the first edge after the photon, clear when arm falls
    real stop_time;
    task automatic photon_frame(input real stretch_ns, input bit never_falls, output int got_code, output bit got_overflow, output int clocks_to_valid);
        int clocks;
        wait (arm === 1'b1);
        repeat (3) @(posedge clk);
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
                clocks = 0;
                while (valid !== 1'b1) begin
                    @(posedge clk);
                    clocks++;
                    #0.1;
                end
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

    int got, clocks;
    bit ovf;
    int arm_high;

    initial begin
        $display("reset test");
        #0.5 rst_n = 1'b0;
        #0.5;
        $display("  at reset: arm %b reset_cap %b code %b valid %b overflow %b", arm, reset_cap, code, valid, overflow);
        check("outputs known during reset", ((^{arm, reset_cap, code, valid, overflow}) !== 1'bx) && {arm, reset_cap, code, valid, overflow} == 0);
        #10 rst_n = 1'b1;
        #0.5;
        check("outputs known after reset", ((^{arm, reset_cap, code, valid, overflow}) !== 1'bx));
        @(posedge clk); #0.1;
        check("reset step starts", reset_cap === 1'b1 && arm === 1'b0);
        @(posedge clk); #0.1;
        check("reset lasts one clock", reset_cap === 1'b0 && arm === 1'b1);

        $display("code sweep");
        for (int n = 0; n <= 18; n++) begin
            photon_frame(4.0 * n + 2.0, 1'b0, got, ovf, clocks);
            check($sformatf("fall after %0d clocks gives code %0d (got %0d, overflow %0d, valid at stop+%0d)", n, n, got, ovf, clocks), got == n && !ovf);
        end

        $display("fall at the 21st clock");
        photon_frame(4.0 * 18 + 3.9, 1'b0, got, ovf, clocks);
        check($sformatf("late fall gives code 18 without overflow (got %0d, overflow %0d, valid at stop+%0d)", got, ovf, clocks), got == 18 && !ovf && clocks == 21);
        photon_frame(4.0 * 19 + 0.5, 1'b0, got, ovf, clocks);
        check($sformatf("fall after 19 clocks overflows (got %0d, overflow %0d)", got, ovf), got == 31 && ovf);

        $display("comparator never falls");
        photon_frame(0.0, 1'b1, got, ovf, clocks);
        check($sformatf("overflow with full-scale code (got %0d, overflow %0d, valid at stop+%0d)", got, ovf, clocks), got == 31 && ovf && clocks == 21);
        @(posedge clk); #0.1;
        check("code and overflow hold after valid", code == 31 && overflow === 1'b1 && valid === 1'b0);

        $display("armed timeout");
        wait (arm === 1'b1);
        arm_high = 0;
        while (arm === 1'b1) begin
            @(posedge clk); #0.1;
            arm_high++;
        end
        check($sformatf("arm drops after %0d clocks", arm_high), arm_high == 255);
        check("reset step repeats", reset_cap === 1'b1);
        @(posedge clk); #0.1;
        check("arm returns after one reset clock", arm === 1'b1 && reset_cap === 1'b0 && valid === 1'b0);

        $display("normal frame after timeout");
        photon_frame(4.0 * 7 + 1.0, 1'b0, got, ovf, clocks);
        check($sformatf("code 7 after a timeout (got %0d)", got), got == 7 && !ovf);

        $display("asynchronous reset mid-frame");
        wait (arm === 1'b1);
        @(posedge clk); #1 rst_n = 1'b0;
        #0.5;
        check("outputs cleared by rst_n", {arm, reset_cap, code, valid, overflow} === 0);
        #5 rst_n = 1'b1;

        $display("RESULT failures %0d", failures);
        $finish;
    end

    // valid must never last longer than one clock
    bit valid_before = 1'b0;
    always @(posedge clk) begin
        #0.1;
        if (valid && valid_before) begin
            $display("FAIL valid high for two clocks at %0t", $realtime);
            failures++;
        end
        valid_before = valid;
    end
endmodule
