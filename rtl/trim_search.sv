// Step trim: the fast-ring word whose vernier step, read from ring-period windows, is nearest 3.0 ps.
`timescale 1ps/1ps

module trim_search (
    input  logic       clk,             // inverted reference
    input  logic       rst_n,
    input  logic       run,             // low holds the search idle
    input  logic [6:0] position,        // held position of the ring under test, taken at REF's rise
    output logic       fast,            // fast-ring period mode, else slow-ring
    output logic [4:0] word,
    output logic       done,
    output logic       fail
);

    localparam int STAGES = 15;
    localparam int WRAP = 8 * STAGES;
    localparam int WINDOWS = 32;
    localparam logic signed [35:0] WINDOW_PS = 36'sd64000;     // 32 REF high windows of 2.0 ns
    localparam logic signed [35:0] TARGET_PS = 36'sd3;
    localparam logic signed [35:0] PERCENT = 36'sd100;
    localparam logic signed [35:0] TOLERANCE = 36'sd9;         // 3% of 3.0 ps, in hundredths of a ps

    typedef enum logic [2:0] {IDLE, SLOW, SEARCH, FAST, SCORE, DECIDE, FINISHED} state_t;

    state_t state;

    // WINDOW ADVANCE
    // The mode or word changes on the first edge, cal and trim reach the TDC on the next one with a
    // realignment, and the first window after it is dropped. Thirty-two windows are summed after that.
    logic [5:0]  phase;
    logic [6:0]  last;
    logic [6:0]  advance;
    logic [11:0] sum, total;
    logic        window_last;

    assign advance = (position >= last) ? position - last : position + 7'(WRAP) - last;
    assign total = sum + 12'(advance);
    assign window_last = (phase == 6'(WINDOWS + 2));

    // STEP ERROR
    // step = 64000 ps (1/A_slow - 1/A_fast), so A_slow A_fast (step - 3.0) needs no division.
    logic [11:0]        slow_total, fast_total;
    logic signed [35:0] slow_advance, fast_advance, product, error;

    assign slow_advance = $signed({24'd0, slow_total});
    assign fast_advance = $signed({24'd0, fast_total});
    assign product = slow_advance * fast_advance;
    assign error = WINDOW_PS * (fast_advance - slow_advance) - TARGET_PS * product;

    // SEARCH
    logic              measured, above, searching, bracketed;
    logic [4:0]        trial;
    logic              request;
    logic signed [6:0] lo, hi;

    assign searching = (state == SEARCH) || (state == FAST) || (state == SCORE);
    assign measured = (state == SCORE);
    assign above = (error >= 0);

    bracket_search u_bracket (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run && searching),
        .lo_start (-7'sd1),
        .hi_start (7'sd32),
        .measured (measured),
        .above    (above),
        .trial    (trial),
        .request  (request),
        .done     (bracketed),
        .lo       (lo),
        .hi       (hi)
    );

    // BRACKETING WORDS
    logic signed [35:0] lo_error, hi_error, lo_product, hi_product;
    logic signed [35:0] chosen_error, chosen_product, lo_size, hi_size;
    logic [4:0]         chosen;

    assign lo_size = (lo_error < 0) ? -lo_error : lo_error;
    assign hi_size = (hi_error < 0) ? -hi_error : hi_error;

    always_comb begin
        if (lo < 0 || (hi <= 7'sd31 && hi_size < lo_size)) begin
            chosen = 5'(hi);
            chosen_error = hi_size;
            chosen_product = hi_product;
        end else begin
            chosen = 5'(lo);
            chosen_error = lo_size;
            chosen_product = lo_product;
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            fast <= 1'b0;
            word <= 5'd16;
            phase <= '0;
            last <= '0;
            sum <= '0;
            slow_total <= '0;
            fast_total <= '0;
            lo_error <= '0;
            hi_error <= '0;
            lo_product <= '0;
            hi_product <= '0;
            fail <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
        end else begin
            if (state == SLOW || state == FAST) begin
                phase <= phase + 6'd1;
                if (phase >= 6'd1)
                    last <= position;
                if (phase >= 6'd3)
                    sum <= total;
            end

            case (state)
                IDLE: begin
                    fast <= 1'b0;
                    phase <= '0;
                    sum <= '0;
                    fail <= 1'b0;
                    state <= SLOW;
                end

                SLOW:
                    if (window_last) begin
                        slow_total <= total;
                        state <= SEARCH;
                    end

                SEARCH:
                    if (bracketed) begin
                        state <= DECIDE;
                    end else if (request) begin
                        word <= trial;
                        fast <= 1'b1;
                        phase <= '0;
                        sum <= '0;
                        state <= FAST;
                    end

                FAST:
                    if (window_last) begin
                        fast_total <= total;
                        state <= SCORE;
                    end

                SCORE: begin
                    if (above) begin
                        lo_error <= error;
                        lo_product <= product;
                    end else begin
                        hi_error <= error;
                        hi_product <= product;
                    end
                    state <= SEARCH;
                end

                DECIDE: begin
                    word <= chosen;
                    fail <= (slow_total == '0) || (PERCENT * chosen_error > TOLERANCE * chosen_product);
                    state <= FINISHED;
                end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    assign done = (state == FINISHED);

endmodule
