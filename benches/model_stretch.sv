// Stretch sweep of the model
`timescale 1ns/1fs

module model_stretch;

    localparam int COUNT = 21;

    logic charge = 0;
    logic discharge = 0;
    logic reset_cap = 1;
    logic comp;
    real  interval;
    real  stop_time;
    int   index;

    ds_model_core core (
        .charge    (charge),
        .discharge (discharge),
        .reset_cap (reset_cap),
        .comp      (comp)
    );

    // Convert 0.3 to 4.3 ns in 0.2 ns steps, as the transistor bench does
    initial begin
        for (index = 0; index < COUNT; index++) begin
            interval = 0.3 + 0.2 * index;
            reset_cap = 1;
            charge = 0;
            discharge = 0;
            #20 reset_cap = 0;
            #2 charge = 1;
            #(interval) begin
                charge = 0;
                discharge = 1;
            end
            stop_time = $realtime;
            fork : waiting
                begin
                    @(negedge comp);
                    $display("stretch %.4f %.6f", interval, $realtime - stop_time);
                    disable waiting;
                end
                begin
                    #200 $fatal(1, "model_stretch: the comparator never fell after %.3f ns", interval);
                end
            join
        end
        $finish;
    end

endmodule
