// Counts ckd4 edges over a window of reference cycles that starts once a new DCO word has arrived.
`timescale 1ps/1ps

module window_counter (
    input  logic        clk,            // inverted reference
    input  logic        rst_n,
    input  logic [15:0] edges,          // from gray_counter
    input  logic        start,          // high for the cycle in which the new word is registered
    input  logic [9:0]  cycles,         // window length
    output logic        done,           // total is valid in this cycle only
    output logic [15:0] total
);

    typedef enum logic [1:0] {IDLE, ARRIVE, SETTLE, COUNT} state_t;

    state_t      state;
    logic [9:0]  remaining;
    logic [15:0] first;

    // The word reaches the DCO one edge after the request and edges lags by two edges, so the
    // count at the start of the window is taken two edges after start is seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            remaining <= '0;
            first <= '0;
        end else if (start) begin
            state <= ARRIVE;
        end else begin
            case (state)
                ARRIVE:
                    state <= SETTLE;
                SETTLE: begin
                    first <= edges;
                    remaining <= cycles - 10'd1;
                    state <= COUNT;
                end
                COUNT:
                    if (remaining == '0)
                        state <= IDLE;
                    else
                        remaining <= remaining - 10'd1;
                default:
                    state <= IDLE;
            endcase
        end
    end

    assign done = (state == COUNT) && (remaining == '0);
    assign total = edges - first;

endmodule
