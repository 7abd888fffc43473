// Fine-gain measurement at start-up: long counts at fine 16 and 48, and the fine word for the ratio.
`timescale 1ps/1ps

module fine_gain (
    input  logic               clk,             // inverted reference
    input  logic               rst_n,
    input  logic               run,             // low holds it idle
    input  logic [4:0]         ratio,
    input  logic [15:0]        edges,           // from gray_counter
    output logic               active,          // fine below is the one to use
    output logic [10:0]        fine,
    output logic [11:0]        gain,            // ckd4 edges gained over 512 cycles for 32 fine LSB
    output logic signed [13:0] target,          // fine word for the ratio, may lie beyond the array
    output logic               done,
    output logic               fail
);

    localparam logic [10:0] FINE_LOW = 11'd512;      // 16.0
    localparam logic [10:0] FINE_HIGH = 11'd1536;    // 48.0
    localparam logic [9:0]  WINDOW = 10'd512;

    typedef enum logic [2:0] {IDLE, LOW, HIGH, DIVIDE, WAIT, FINISHED} state_t;

    state_t state;

    // COUNTS
    logic        count_start, count_done;
    logic [15:0] count_total;
    logic [15:0] low_count, high_count, target_count;

    window_counter u_window (
        .clk    (clk),
        .rst_n  (rst_n),
        .edges  (edges),
        .start  (count_start),
        .cycles (WINDOW),
        .done   (count_done),
        .total  (count_total)
    );

    assign target_count = {4'd0, ratio, 7'd0};

    // INTERPOLATION
    // The period is linear in the fine word, so with counts C16 and C48 and the target Ct
    //     F = 16 + 32 (C16 - Ct) C48 / (Ct (C16 - C48)),
    // computed in 1/32 LSB as 512 plus or minus the quotient.
    logic [15:0] difference, offset_count;
    logic        slower;
    logic [35:0] numerator, denominator, quotient;
    logic        divide_start, divide_done;

    assign difference = low_count - high_count;
    assign slower = (low_count < target_count);
    assign offset_count = slower ? target_count - low_count : low_count - target_count;
    assign numerator = {offset_count, 10'd0} * 36'(high_count);
    assign denominator = 36'(target_count) * 36'(difference);

    divider #(.WIDTH(36)) u_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .quotient    (quotient),
        .done        (divide_done)
    );

    logic [12:0] shift;

    assign shift = (quotient > 36'd4095) ? 13'd4095 : 13'(quotient);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            fine <= FINE_LOW;
            gain <= '0;
            target <= '0;
            low_count <= '0;
            high_count <= '0;
            count_start <= 1'b0;
            divide_start <= 1'b0;
            fail <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            count_start <= 1'b0;
            divide_start <= 1'b0;
        end else begin
            count_start <= 1'b0;
            divide_start <= 1'b0;
            case (state)
                IDLE: begin
                    fine <= FINE_LOW;
                    count_start <= 1'b1;
                    fail <= 1'b0;
                    state <= LOW;
                end

                LOW:
                    if (count_done) begin
                        low_count <= count_total;
                        fine <= FINE_HIGH;
                        count_start <= 1'b1;
                        state <= HIGH;
                    end

                HIGH:
                    if (count_done) begin
                        high_count <= count_total;
                        state <= DIVIDE;
                    end

                // A fine load that does not slow the DCO, or a gain too large to hold, fails the calibration.
                DIVIDE:
                    if (low_count <= high_count || difference > 16'd4095) begin
                        fail <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        gain <= 12'(difference);
                        divide_start <= 1'b1;
                        state <= WAIT;
                    end

                WAIT:
                    if (divide_done && !divide_start) begin
                        target <= slower ? 14'sd512 - $signed({1'b0, shift}) : 14'sd512 + $signed({1'b0, shift});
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
