// Stretch sweep of the model
`timescale 1ns/1fs

module model_stretch;

    logic charge = 0;
    logic discharge = 0;
    logic reset_cap = 1;
    logic comp;
    real  interval;
    real  stop_time;
    string path;
    int   file;
    int   count;

    ds_model_core core (
        .charge    (charge),
        .discharge (discharge),
        .reset_cap (reset_cap),
        .comp      (comp)
    );

    // Convert each interval of the file, one a line in ns, as the transistor bench did
    initial begin
        if (!$value$plusargs("intervals=%s", path))
            $fatal(1, "model_stretch: give +intervals=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_stretch: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%f\n", interval) == 1) begin
            count++;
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
                    $display("stretch %.6f %.6f", interval, $realtime - stop_time);
                    disable waiting;
                end
                begin
                    #200 $fatal(1, "model_stretch: the comparator never fell after %.3f ns", interval);
                end
            join
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "model_stretch: %s holds no interval", path);
        $finish;
    end

endmodule
