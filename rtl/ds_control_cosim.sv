// Sequencer wrapper for d_cosim
`timescale 1ns/100ps

// din = {comp, stopped, rst_n, clk}, dout = {overflow, valid, code[4:0], reset_cap, arm}
module ds_control_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

    ds_control control (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .stopped   (din[2]),
        .comp      (din[3]),
        .arm       (dout[0]),
        .reset_cap (dout[1]),
        .code      (dout[6:2]),
        .valid     (dout[7]),
        .overflow  (dout[8])
    );

endmodule
