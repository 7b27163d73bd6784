// Conversion sequencer
`timescale 1ns/100ps

module ds_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stopped,
    input  logic       comp,
    output logic       arm,
    output logic       reset_cap,
    output logic [4:0] code,
    output logic       valid,
    output logic       overflow
);

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] RESET = 3'd1;
    localparam logic [2:0] ARMED = 3'd2;
    localparam logic [2:0] COUNT = 3'd3;
    localparam logic [2:0] DONE  = 3'd4;

    localparam logic [4:0] TIMEOUT_CLOCK = 5'd21;
    localparam logic [7:0] ARMED_LIMIT   = 8'd255;
    localparam logic [4:0] FULL_SCALE    = 5'd31;

    logic [2:0] state;
    logic [1:0] comp_sync;
    logic [4:0] elapsed;
    logic [4:0] count;
    logic [7:0] armed_clocks;
    logic       comp_high;

    // synchronise comparator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            comp_sync <= 2'b00;
        else
            comp_sync <= {comp_sync[0], comp};
    end

    assign comp_high = comp_sync[1];

    // sequence the frame
    // The synchronised comparator seen at clock k after the stop was sampled at clock k - 2,
    // so counting starts at clock 3 to leave out the sample taken on the stop edge.
    // The reset switch closes with the fall of arm and stays closed for a second clock (DONE, then
    // RESET), because one clock leaves CAP short of VREF by an amount that depends on where it started.
    // It is also closed while rst_n is low, so the first frame starts from VREF as well.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            arm          <= 1'b0;
            reset_cap    <= 1'b1;
            code         <= 5'd0;
            valid        <= 1'b0;
            overflow     <= 1'b0;
            elapsed      <= 5'd0;
            count        <= 5'd0;
            armed_clocks <= 8'd0;
        end else begin
            valid <= 1'b0;

            case (state)
                RESET: begin
                    state        <= ARMED;
                    reset_cap    <= 1'b0;
                    arm          <= 1'b1;
                    armed_clocks <= 8'd1;
                end

                ARMED: begin
                    if (stopped) begin
                        state   <= COUNT;
                        elapsed <= 5'd1;
                        count   <= 5'd0;
                    end else if (armed_clocks == ARMED_LIMIT) begin
                        state     <= DONE;
                        arm       <= 1'b0;
                        reset_cap <= 1'b1;
                    end else begin
                        armed_clocks <= armed_clocks + 8'd1;
                    end
                end

                COUNT: begin
                    elapsed <= elapsed + 5'd1;
                    if (elapsed >= 5'd2) begin
                        if (!comp_high) begin
                            state     <= DONE;
                            arm       <= 1'b0;
                            reset_cap <= 1'b1;
                            code      <= count;
                            overflow  <= 1'b0;
                            valid     <= 1'b1;
                        end else if (elapsed == TIMEOUT_CLOCK - 5'd1) begin
                            state     <= DONE;
                            arm       <= 1'b0;
                            reset_cap <= 1'b1;
                            code      <= FULL_SCALE;
                            overflow  <= 1'b1;
                            valid     <= 1'b1;
                        end else begin
                            count <= count + 5'd1;
                        end
                    end
                end

                default: begin
                    state     <= RESET;
                    arm       <= 1'b0;
                    reset_cap <= 1'b1;
                end
            endcase
        end
    end

endmodule
