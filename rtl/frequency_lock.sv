// Frequency acquisition on 64-cycle ckd4 counts with the estimated fine gain, stepping the band at a rail.
`timescale 1ps/1ps

module frequency_lock (
    input  logic               clk,             // inverted reference
    input  logic               rst_n,
    input  logic               run,             // low holds it idle
    input  logic [4:0]         ratio,
    input  logic [15:0]        edges,           // from gray_counter
    input  logic [21:0]        reciprocal,      // from gain_scale
    input  logic [4:0]         band_start,
    input  logic [10:0]        fine_start,
    input  logic               seeded,          // a 32-cycle count at fine_start is known
    input  logic signed [10:0] seed_deviation,
    input  logic signed [1:0]  band_step,       // -1 or +1 steps the band and re-centres the fine word
    input  logic               band_fixed,      // the band is overridden and must not step
    output logic               active,          // band and fine below are the ones to use
    output logic [4:0]         band,
    output logic [10:0]        fine,
    output logic               done,
    output logic               search          // no band within reach here, a band search is needed
);

    localparam logic [10:0] FINE_MIDDLE = 11'd1024;
    localparam logic [9:0]  WINDOW = 10'd64;
    localparam logic signed [36:0] FINE_TOP = 37'sd2047;
    localparam logic signed [10:0] CLOSE = 11'sd3;     // counts: a correction this small needs no check
    localparam logic [1:0]  PASSES = 2'd3;
    localparam logic [1:0]  STEPS = 2'd2;

    typedef enum logic [2:0] {IDLE, PLACE, COUNT, FINISHED, GIVE_UP} state_t;

    state_t state;

    // COUNTS
    logic        count_start, count_done;
    logic [15:0] count_total;
    logic signed [10:0] deviation;

    window_counter u_window (
        .clk    (clk),
        .rst_n  (rst_n),
        .edges  (edges),
        .start  (count_start),
        .cycles (WINDOW),
        .done   (count_done),
        .total  (count_total)
    );

    always_comb begin
        logic signed [17:0] difference;
        difference = $signed({2'b00, count_total}) - $signed({9'd0, ratio, 4'd0});
        if (difference > 18'sd1023)
            deviation = 11'sd1023;
        else if (difference < -18'sd1023)
            deviation = -11'sd1023;
        else
            deviation = 11'(difference);
    end

    // CORRECTION
    // A count over W cycles that is d edges high asks for d reciprocal / (2 W) more fine, in 1/32 LSB.
    // The seed is a 32-cycle count taken at fine_start, the others are 64-cycle counts.
    logic signed [36:0] proposed, correction, proposal;
    logic signed [10:0] measured;
    logic [1:0]         passes, steps;

    assign measured = (state == IDLE) ? seed_deviation : deviation;
    assign correction = 37'(measured) * $signed({15'd0, reciprocal});
    assign proposal = (state == IDLE)
                    ? $signed({26'd0, fine_start}) + ((correction + 37'sd32) >>> 6)
                    : $signed({26'd0, fine}) + ((correction + 37'sd64) >>> 7);

    // SEQUENCE
    // A word beyond the array steps the band towards it and starts again from mid fine.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= '0;
            fine <= FINE_MIDDLE;
            proposed <= '0;
            passes <= '0;
            steps <= '0;
            count_start <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            count_start <= 1'b0;
        end else begin
            count_start <= 1'b0;
            case (state)
                IDLE: begin
                    passes <= '0;
                    band <= band_start;
                    fine <= fine_start;
                    if (band_step == 2'sd0 || band_fixed) begin
                        proposed <= seeded ? proposal : 37'(fine_start);
                        steps <= '0;
                        state <= PLACE;
                    end else if ((band_step < 0 && band_start == 5'd0) || (band_step > 0 && band_start == 5'd31)) begin
                        state <= GIVE_UP;
                    end else begin
                        band <= (band_step < 0) ? band_start - 5'd1 : band_start + 5'd1;
                        proposed <= 37'(FINE_MIDDLE);
                        steps <= 2'd1;
                        state <= PLACE;
                    end
                end

                PLACE:
                    if (proposed < 0 || proposed > FINE_TOP) begin
                        if (band_fixed) begin
                            fine <= (proposed < 0) ? 11'd0 : 11'(FINE_TOP);
                            state <= FINISHED;
                        end else if (steps == STEPS || (proposed < 0 && band == 5'd0)
                                     || (proposed > FINE_TOP && band == 5'd31)) begin
                            state <= GIVE_UP;
                        end else begin
                            band <= (proposed < 0) ? band - 5'd1 : band + 5'd1;
                            proposed <= 37'(FINE_MIDDLE);
                            steps <= steps + 2'd1;
                            passes <= '0;
                        end
                    end else begin
                        fine <= 11'(proposed);
                        count_start <= 1'b1;
                        state <= COUNT;
                    end

                COUNT:
                    if (count_done) begin
                        passes <= passes + 2'd1;
                        proposed <= proposal;
                        if ((deviation <= CLOSE && deviation >= -CLOSE) || passes == PASSES - 2'd1) begin
                            if (proposal >= 0 && proposal <= FINE_TOP) begin
                                fine <= 11'(proposal);
                                state <= FINISHED;
                            end else begin
                                state <= PLACE;
                            end
                        end else begin
                            state <= PLACE;
                        end
                    end

                default:
                    state <= state;
            endcase
        end
    end

    assign active = (state != IDLE);
    assign done = (state == FINISHED);
    assign search = (state == GIVE_UP);

endmodule
