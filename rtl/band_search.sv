// Band search on ckd4 counts at mid fine, ending on the nearer of the two bands that bracket the ratio.
`timescale 1ps/1ps

module band_search (
    input  logic               clk,             // inverted reference
    input  logic               rst_n,
    input  logic               run,             // low holds the search idle
    input  logic [4:0]         ratio,
    input  logic [15:0]        edges,           // from gray_counter
    input  logic signed [6:0]  lo_start,        // bracket guess from the stored bands
    input  logic signed [6:0]  hi_start,
    input  logic               override,        // no search, the band is given
    input  logic [4:0]         override_band,
    input  logic [4:0]         band_now,        // kept until the first trial
    output logic               active,          // band and fine below are the ones to use
    output logic [4:0]         band,
    output logic [10:0]        fine,
    output logic signed [10:0] deviation,       // 32-cycle count less its target, at band and fine
    output logic               done,
    output logic               fail
);

    localparam logic [10:0] FINE_MIDDLE = 11'd1024;
    localparam logic [10:0] FINE_FULL = 11'd2047;
    localparam logic [9:0]  SHORT = 10'd8;
    localparam logic [9:0]  LONG = 10'd32;

    typedef enum logic [2:0] {IDLE, SEARCH, TRIAL, FINAL, EDGE_FAST, EDGE_SLOW, FINISHED} state_t;

    state_t state;

    function automatic logic signed [10:0] limit(input logic signed [17:0] value);
        if (value > 18'sd1023)
            return 11'sd1023;
        else if (value < -18'sd1023)
            return -11'sd1023;
        else
            return 11'(value);
    endfunction

    function automatic logic signed [10:0] magnitude(input logic signed [10:0] value);
        return (value < 0) ? -value : value;
    endfunction

    // COUNTS
    // The target is N/4 ckd4 edges a reference cycle.
    logic        count_start, count_done;
    logic [9:0]  count_cycles;
    logic [15:0] count_total;
    logic signed [10:0] short_deviation, long_deviation;

    window_counter u_window (
        .clk    (clk),
        .rst_n  (rst_n),
        .edges  (edges),
        .start  (count_start),
        .cycles (count_cycles),
        .done   (count_done),
        .total  (count_total)
    );

    assign short_deviation = limit($signed({2'b00, count_total}) - $signed({12'd0, ratio, 1'b0}));
    assign long_deviation = limit($signed({2'b00, count_total}) - $signed({10'd0, ratio, 3'b000}));

    // BISECTION
    logic              measured, above, bracketed, request;
    logic [4:0]        trial;
    logic signed [6:0] lo, hi;
    logic signed [10:0] lo_deviation, hi_deviation, other_deviation;
    logic [4:0]        nearer, other;

    assign measured = (state == TRIAL) && count_done;
    assign above = (short_deviation >= 0);

    bracket_search u_bracket (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run && (state == SEARCH || state == TRIAL)),
        .lo_start (lo_start),
        .hi_start (hi_start),
        .measured (measured),
        .above    (above),
        .trial    (trial),
        .request  (request),
        .done     (bracketed),
        .lo       (lo),
        .hi       (hi)
    );

    // An 8-cycle count is four times coarser than the final one, so it is scaled before the comparison.
    assign nearer = (magnitude(lo_deviation) <= magnitude(hi_deviation)) ? 5'(lo) : 5'(hi);
    assign other = (band == 5'(lo)) ? 5'(hi) : 5'(lo);
    assign other_deviation = (band == 5'(lo)) ? limit(18'(hi_deviation) * 18'sd4) : limit(18'(lo_deviation) * 18'sd4);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= 5'd16;
            fine <= FINE_MIDDLE;
            deviation <= '0;
            lo_deviation <= '0;
            hi_deviation <= '0;
            count_start <= 1'b0;
            count_cycles <= LONG;
            fail <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            count_start <= 1'b0;
        end else begin
            count_start <= 1'b0;
            case (state)
                IDLE: begin
                    fail <= 1'b0;
                    if (override) begin
                        band <= override_band;
                        fine <= FINE_MIDDLE;
                        count_cycles <= LONG;
                        count_start <= 1'b1;
                        state <= FINAL;
                    end else begin
                        band <= band_now;
                        fine <= FINE_MIDDLE;
                        state <= SEARCH;
                    end
                end

                SEARCH:
                    if (request) begin
                        band <= trial;
                        fine <= FINE_MIDDLE;
                        count_cycles <= SHORT;
                        count_start <= 1'b1;
                        state <= TRIAL;
                    end else if (bracketed) begin
                        count_cycles <= LONG;
                        count_start <= 1'b1;
                        if (lo < 0) begin
                            band <= 5'd0;
                            fine <= '0;
                            state <= EDGE_FAST;
                        end else if (hi > 7'sd31) begin
                            band <= 5'd31;
                            fine <= FINE_FULL;
                            state <= EDGE_SLOW;
                        end else begin
                            band <= nearer;
                            fine <= FINE_MIDDLE;
                            state <= FINAL;
                        end
                    end

                TRIAL:
                    if (count_done) begin
                        if (above)
                            lo_deviation <= short_deviation;
                        else
                            hi_deviation <= short_deviation;
                        state <= SEARCH;
                    end

                FINAL:
                    if (count_done) begin
                        if (override || magnitude(long_deviation) <= magnitude(other_deviation)) begin
                            deviation <= long_deviation;
                        end else begin
                            band <= other;
                            deviation <= other_deviation;
                        end
                        state <= FINISHED;
                    end

                // The ends of the bands are tried at the fine rail before the search gives up.
                EDGE_FAST:
                    if (count_done) begin
                        deviation <= long_deviation;
                        fail <= (long_deviation < 0);
                        state <= FINISHED;
                    end

                EDGE_SLOW:
                    if (count_done) begin
                        deviation <= long_deviation;
                        fail <= (long_deviation > 0);
                        state <= FINISHED;
                    end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    assign active = (state != IDLE);
    assign done = (state == FINISHED);

endmodule
