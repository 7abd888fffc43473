// Fine gain estimated for the ratio from the calibration, and the PI gains it sets.
`timescale 1ps/1ps

module gain_scale (
    input  logic        clk,                // inverted reference
    input  logic        rst_n,
    input  logic        start,              // one cycle, inputs held until ready
    input  logic [11:0] gain,               // measured at the calibration ratio
    input  logic [4:0]  ratio_cal,
    input  logic [4:0]  ratio,
    output logic [21:0] reciprocal,         // 2^20 over the estimated gain
    output logic [9:0]  kp,                 // 2^-10 fine LSB per code LSB
    output logic [9:0]  ki,                 // 2^-14 fine LSB per code LSB per cycle
    output logic        ready
);

    // GAIN LAW
    // The fine gain goes as f^2, so the ckd4 count gained for 32 fine LSB over 512 cycles at ratio N
    // is gain (N/N_cal)^2, and reciprocal = 2^20 N_cal^2 / (gain N^2).
    logic [31:0] numerator, denominator, quotient;
    logic        divide_start, divide_done, waiting;

    assign numerator = {2'd0, 10'(ratio_cal) * 10'(ratio_cal), 20'd0};
    assign denominator = 32'(gain) * 32'(10'(ratio) * 10'(ratio));

    divider #(.WIDTH(32)) u_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .quotient    (quotient),
        .done        (divide_done)
    );

    // PI GAINS
    // The loop gain is G = T_ref K_fine / (f step) code LSB per fine LSB. For 8 MHz and a damping of
    // 1.3 with 1.5 cycles of latency, kp G = 129.2/1024 and ki G = 38.58/16384 (loop_gains in the
    // model). With the 3.0 ps step G = 0.3255 gain / N, so kp = 396.9 N reciprocal / 2^20 and
    // ki = 118.5 N reciprocal / 2^20.
    localparam logic [14:0] KP_SCALE = 15'd25401;      // 396.9 x 64
    localparam logic [14:0] KI_SCALE = 15'd7585;       // 118.5 x 64
    localparam logic [41:0] HALF = 42'd1 << 25;

    logic [26:0] scaled;
    logic [41:0] kp_value, ki_value;

    assign scaled = 27'(ratio) * 27'(reciprocal);
    assign kp_value = (42'(scaled) * 42'(KP_SCALE) + HALF) >> 26;
    assign ki_value = (42'(scaled) * 42'(KI_SCALE) + HALF) >> 26;

    function automatic logic [9:0] code_of(input logic [41:0] value);
        if (value > 42'd1023)
            return 10'd1023;
        else if (value == '0)
            return 10'd1;
        else
            return 10'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reciprocal <= '0;
            kp <= 10'd1;
            ki <= 10'd1;
            ready <= 1'b0;
            divide_start <= 1'b0;
            waiting <= 1'b0;
        end else begin
            divide_start <= start;
            if (start) begin
                ready <= 1'b0;
                waiting <= 1'b1;
            end else if (waiting && divide_done && !divide_start) begin
                reciprocal <= (quotient > 32'h3FFFFF) ? 22'h3FFFFF : 22'(quotient);
                waiting <= 1'b0;
            end else if (!waiting && !ready && !divide_start && divide_done) begin
                kp <= code_of(kp_value);
                ki <= code_of(ki_value);
                ready <= 1'b1;
            end
        end
    end

endmodule
