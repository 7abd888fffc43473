// Rasvel loop control: TDC decode, loop filter, modulator and lock detection from preset codes.
`timescale 1ps/1ps

module rasvel_ctrl (
    input  logic               clk,            // inverted reference
    input  logic               rst_n,
    input  logic               ckd4,           // DCO divided by 4

    // TDC RAW OUTPUTS
    input  logic [14:0]        ph,
    input  logic [5:0]         count,
    input  logic               sign,
    input  logic               sat,

    // PRESETS
    input  logic [4:0]         band_preset,
    input  logic [10:0]        fine_preset,    // integer.5 fraction
    input  logic [3:0]         mod_preset,     // divider modulus M, ratio 2M
    input  logic [3:0]         trim_preset,    // TDC trim units on
    input  logic signed [14:0] offset_preset,  // target code, 1/32 LSB
    input  logic [9:0]         kp,             // 2^-10 fine LSB per code LSB
    input  logic [9:0]         ki,             // 2^-14 fine LSB per code LSB per cycle

    // TO THE CIRCUITS
    output logic [4:0]         band,
    output logic [62:0]        fine,           // thermometer
    output logic               frac,
    output logic [3:0]         mod,
    output logic [14:0]        trim,           // thermometer
    output logic [1:0]         cal,
    output logic               lock
);

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // TDC DECODE
    logic signed [9:0] code;
    logic              saturated;

    tdc_decode u_decode (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .ph        (ph),
        .count     (count),
        .sign      (sign),
        .sat       (sat),
        .code      (code),
        .saturated (saturated)
    );

    // START
    // The first code after reset is forced to zero by the decode, so the loop waits one more cycle.
    logic [1:0] warm;
    logic       run;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            warm <= '0;
        else
            warm <= {warm[0], 1'b1};
    end

    assign run = warm[1];

    // LOOP FILTER
    logic signed [16:0] error;
    logic [10:0]        fine_word;

    loop_filter u_filter (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .run         (run),
        .code        (code),
        .offset      (offset_preset),
        .kp          (kp),
        .ki          (ki),
        .band_preset (band_preset),
        .fine_preset (fine_preset),
        .error       (error),
        .band        (band),
        .fine_word   (fine_word)
    );

    // FINE THERMOMETER
    logic [5:0] fine_integer;

    assign fine_integer = fine_word[10:5];

    always_comb
        for (int i = 0; i < 63; i++)
            fine[i] = (fine_integer > 6'(i));

    // MODULATOR
    dsm u_dsm (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fraction (fine_word[4:0]),
        .ckd4     (ckd4),
        .frac     (frac)
    );

    // LOCK
    logic fine_rail;

    assign fine_rail = (fine_word == '0) || (fine_word == '1);

    lock_detect u_lock (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .run       (run),
        .error     (error),
        .saturated (saturated),
        .fine_rail (fine_rail),
        .lock      (lock)
    );

    // HELD CONTROLS
    always_comb
        for (int i = 0; i < 15; i++)
            trim[i] = (trim_preset > 4'(i));

    assign mod = mod_preset;
    assign cal = 2'b00;

endmodule
