// Lock and loss-of-lock detection on the phase error, the TDC flag and the fine rails.
`timescale 1ps/1ps

module lock_detect (
    input  logic               clk,           // inverted reference
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [16:0] error,         // 1/32 LSB
    input  logic               valid,
    input  logic               saturated,
    input  logic               fine_rail,
    input  logic               clear,         // restarts detection with lock low
    output logic               lock,
    output logic               lost           // loss condition met this cycle
);

    localparam logic signed [16:0] WINDOW = 17'sd64;   // 2 LSB
    localparam int LOCK_CYCLES = 32;
    localparam int SATURATED_CYCLES = 4;
    localparam int RAIL_CYCLES = 8;

    logic [5:0] steady;
    logic [2:0] saturated_run;
    logic [3:0] rail_run;
    logic       near;

    assign near = (error <= WINDOW) && (error >= -WINDOW) && !saturated;
    assign lost = (saturated_run == 3'(SATURATED_CYCLES - 1) && saturated)
               || (rail_run == 4'(RAIL_CYCLES - 1) && fine_rail);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steady <= '0;
            saturated_run <= '0;
            rail_run <= '0;
            lock <= 1'b0;
        end else if (clear) begin
            steady <= '0;
            saturated_run <= '0;
            rail_run <= '0;
            lock <= 1'b0;
        end else if (run) begin
            // RUN LENGTHS
            saturated_run <= saturated ? (saturated_run == 3'(SATURATED_CYCLES - 1) ? saturated_run : saturated_run + 3'd1) : '0;
            rail_run <= fine_rail ? (rail_run == 4'(RAIL_CYCLES - 1) ? rail_run : rail_run + 4'd1) : '0;

            // LOCK
            // A dropped code neither counts towards lock nor restarts the count.
            if (lost) begin
                steady <= '0;
                lock <= 1'b0;
            end else if (!valid) begin
                steady <= steady;
            end else if (!near) begin
                steady <= '0;
            end else if (steady == 6'(LOCK_CYCLES - 1)) begin
                lock <= 1'b1;
            end else begin
                steady <= steady + 6'd1;
            end
        end
    end

endmodule
