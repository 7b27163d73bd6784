// Converter model
`timescale 1ns/1fs

module ds_model #(
    parameter int SEED = 1
) (
    input  logic photon,
    input  logic clk,
    input  logic arm,
    input  logic reset_cap,
    output logic stopped,
    output logic comp
);

    import ds_model_parameters::*;

    localparam real NS = 1e-9;

    logic seen;
    logic stop;
    logic charge;
    logic discharge;
    real  photon_time;
    int   seed;

    ds_model_core core (
        .charge    (charge),
        .discharge (discharge),
        .reset_cap (reset_cap),
        .comp      (comp)
    );

    // Draw a normal deviate with a resolution of 1e-6 sigma
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        load();
        seed = SEED;
        seen = 0;
        stop = 0;
        charge = 0;
        discharge = 0;
        stopped = 0;
        photon_time = 0.0;
    end

    // Start charging on the first photon while armed
    // The jitter moves the start of charge only, because it stands for the noise of the
    // whole conversion referred to its input.
    always @(posedge photon) begin
        real delay_s;
        if (arm === 1'b1 && !seen) begin
            seen = 1;
            photon_time = $realtime * NS;
            delay_s = photon_to_charge + jitter_rms * normal();
            if (delay_s < 0.0)
                delay_s = 0.0;
            charge <= #(delay_s / NS) 1'b1;
        end
    end

    // Stop on the first clock edge that comes at least one arming delay after the photon
    always @(posedge clk) begin
        if (arm === 1'b1 && seen && !stop && $realtime * NS - photon_time >= arming_delay) begin
            stop = 1;
            charge <= #(clock_to_discharge / NS) 1'b0;
            discharge <= #(clock_to_discharge / NS) 1'b1;
            stopped <= #(clock_to_stopped / NS) 1'b1;
        end
    end

    // Clear the window when arm falls
    always @(negedge arm) begin
        seen = 0;
        stop = 0;
        charge <= #(clock_to_discharge / NS) 1'b0;
        discharge <= #(clock_to_discharge / NS) 1'b0;
        stopped <= #(clock_to_stopped / NS) 1'b0;
    end

endmodule
