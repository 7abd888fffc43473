// Search of a 5-bit code for the two neighbours that bracket a target, with unverified start bounds.
`timescale 1ps/1ps

module bracket_search (
    input  logic              clk,          // inverted reference
    input  logic              rst_n,
    input  logic              run,          // low holds the search idle
    input  logic signed [6:0] lo_start,     // -1 stands for beyond code 0
    input  logic signed [6:0] hi_start,     // 32 stands for beyond code 31
    input  logic              measured,     // result of the trial, one cycle
    input  logic              above,        // the trial is at or above the target, so on the low-code side
    output logic [4:0]        trial,
    output logic              request,      // one cycle: measure trial
    output logic              done,
    output logic signed [6:0] lo,           // highest code known above the target
    output logic signed [6:0] hi            // lowest code known below it, lo + 1 when done
);

    localparam logic signed [6:0] LOW_END = -7'sd1;
    localparam logic signed [6:0] HIGH_END = 7'sd32;

    typedef enum logic [1:0] {IDLE, PICK, WAIT, FINISHED} state_t;
    typedef enum logic [1:0] {BISECT, CHECK_LOW, CHECK_HIGH} kind_t;

    state_t            state;
    kind_t             kind;
    logic              lo_known, hi_known;
    logic signed [6:0] stride;
    logic signed [6:0] span, middle, lower, higher;

    // A start bound is only a guess (a stored band, say), so it is measured before the search ends.
    // A guess found wrong moves out by a stride that doubles each time.
    assign span = hi - lo;
    assign middle = lo + (span >>> 1);
    assign lower = (lo - stride < LOW_END) ? LOW_END : lo - stride;
    assign higher = (hi + stride > HIGH_END) ? HIGH_END : hi + stride;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            kind <= BISECT;
            lo <= LOW_END;
            hi <= HIGH_END;
            lo_known <= 1'b1;
            hi_known <= 1'b1;
            stride <= 7'sd1;
            trial <= '0;
            request <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            request <= 1'b0;
        end else begin
            request <= 1'b0;
            case (state)
                IDLE: begin
                    if (lo_start < hi_start && lo_start >= LOW_END && hi_start <= HIGH_END) begin
                        lo <= lo_start;
                        hi <= hi_start;
                        lo_known <= (lo_start == LOW_END);
                        hi_known <= (hi_start == HIGH_END);
                    end else begin
                        lo <= LOW_END;
                        hi <= HIGH_END;
                        lo_known <= 1'b1;
                        hi_known <= 1'b1;
                    end
                    stride <= 7'sd1;
                    state <= PICK;
                end

                PICK: begin
                    if (span > 7'sd1) begin
                        trial <= 5'(middle);
                        kind <= BISECT;
                        request <= 1'b1;
                        state <= WAIT;
                    end else if (!lo_known) begin
                        trial <= 5'(lo);
                        kind <= CHECK_LOW;
                        request <= 1'b1;
                        state <= WAIT;
                    end else if (!hi_known) begin
                        trial <= 5'(hi);
                        kind <= CHECK_HIGH;
                        request <= 1'b1;
                        state <= WAIT;
                    end else begin
                        state <= FINISHED;
                    end
                end

                WAIT:
                    if (measured) begin
                        state <= PICK;
                        case (kind)
                            BISECT:
                                if (above) begin
                                    lo <= $signed({2'b00, trial});
                                    lo_known <= 1'b1;
                                end else begin
                                    hi <= $signed({2'b00, trial});
                                    hi_known <= 1'b1;
                                end
                            CHECK_LOW:
                                if (above) begin
                                    lo_known <= 1'b1;
                                end else begin
                                    hi <= lo;
                                    hi_known <= 1'b1;
                                    lo <= lower;
                                    lo_known <= (lower == LOW_END);
                                    stride <= (stride > 7'sd16) ? stride : stride <<< 1;
                                end
                            default:
                                if (!above) begin
                                    hi_known <= 1'b1;
                                end else begin
                                    lo <= hi;
                                    lo_known <= 1'b1;
                                    hi <= higher;
                                    hi_known <= (higher == HIGH_END);
                                    stride <= (stride > 7'sd16) ? stride : stride <<< 1;
                                end
                        endcase
                    end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    assign done = (state == FINISHED);

endmodule
