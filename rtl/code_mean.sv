// Sum of the decoded TDC codes in a calibration mode, for the held lead and the offset trim.
`timescale 1ps/1ps

module code_mean (
    input  logic               clk,         // inverted reference
    input  logic               rst_n,
    input  logic               run,         // low holds it idle
    input  logic               lead_mode,   // 16 codes that must not be negative, else 32 codes
    input  logic signed [9:0]  code,
    input  logic               valid,       // codes after a mode change are already dropped
    input  logic               saturated,
    output logic signed [15:0] sum,
    output logic               done,
    output logic               fail
);

    localparam logic [7:0] TIME_LIMIT = 8'd200;

    typedef enum logic [1:0] {IDLE, COUNT, FINISHED} state_t;

    state_t     state;
    logic [5:0] taken, needed;
    logic [7:0] cycles;
    logic       bad;

    assign needed = lead_mode ? 6'd16 : 6'd32;
    assign bad = saturated || (lead_mode && code < 0);

    // A TDC that never gives a clean code in its calibration mode fails the trim after TIME_LIMIT cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            taken <= '0;
            cycles <= '0;
            sum <= '0;
            fail <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    taken <= '0;
                    cycles <= '0;
                    sum <= '0;
                    fail <= 1'b0;
                    state <= COUNT;
                end

                COUNT: begin
                    cycles <= cycles + 8'd1;
                    if (valid && bad) begin
                        fail <= 1'b1;
                        state <= FINISHED;
                    end else if (valid) begin
                        sum <= sum + 16'(code);
                        taken <= taken + 6'd1;
                        if (taken == needed - 6'd1)
                            state <= FINISHED;
                    end else if (cycles == TIME_LIMIT) begin
                        fail <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    assign done = (state == FINISHED);

endmodule
