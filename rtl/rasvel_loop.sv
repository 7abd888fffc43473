// Loop core from preset codes, for the co-simulation runs.
`timescale 1ps/1ps

module rasvel_loop (
    input  logic               clk,            // inverted reference
    input  logic               rst_n,
    input  logic               ckd4,           // DCO divided by 4

    // TDC RAW OUTPUTS
    input  logic [14:0]        ph_s,           // slow ring, ph_s[0] is q0
    input  logic [14:0]        ph_f,           // fast ring, for the trim search
    input  logic [2:0]         count,
    input  logic               sign,
    input  logic               sat,

    // PRESETS
    input  logic [4:0]         band_preset,
    input  logic [10:0]        fine_preset,    // integer.5 fraction
    input  logic [3:0]         mod_preset,     // divider modulus M, ratio 2M
    input  logic [4:0]         trim_preset,    // TDC fast-ring trim word
    input  logic [3:0]         lead_preset,    // TDC held lead, steps
    input  logic signed [14:0] offset_preset,  // target code, 1/32 LSB
    input  logic [9:0]         kp,             // 2^-10 fine LSB per code LSB
    input  logic [9:0]         ki,             // 2^-14 fine LSB per code LSB per cycle

    // TO THE CIRCUITS
    output logic [4:0]         band,
    output logic [62:0]        fine,           // thermometer
    output logic               frac,
    output logic [3:0]         mod,
    output logic [4:0]         trim,
    output logic [2:0]         cal,
    output logic               realign,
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
    // Realign changes just after REF falls and the TDC takes it with its reset pulse, a timer
    // stage later, so a saturated code realigns the rings before the very next conversion.
    logic signed [9:0] code;
    logic              saturated, valid;

    tdc_decode u_decode (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .ph_s      (ph_s),
        .count     (count),
        .sign      (sign),
        .sat       (sat),
        .lead      (lead_preset),
        .code      (code),
        .saturated (saturated),
        .valid     (valid),
        .realign   (realign)
    );

    // START
    // The presets are loaded on the first edge after reset. The loop acts from the next one,
    // on the codes the decode flags valid.
    logic run;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            run <= 1'b0;
        else
            run <= 1'b1;
    end

    // LOOP FILTER
    logic signed [16:0] error;
    logic [10:0]        fine_word, fine_next;

    loop_filter u_filter (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .run         (run),
        .code        (code),
        .valid       (valid),
        .offset      (offset_preset),
        .kp          (kp),
        .ki          (ki),
        .band_preset (band_preset),
        .fine_preset (fine_preset),
        .error       (error),
        .band        (band),
        .fine_word   (fine_word),
        .fine_next   (fine_next)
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
        .fraction (fine_next[4:0]),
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
        .valid     (valid),
        .saturated (saturated),
        .fine_rail (fine_rail),
        .clear     (1'b0),
        .lock      (lock),
        .lost      ()
    );

    // HELD CONTROLS
    assign mod = mod_preset;
    assign trim = trim_preset;
    assign cal = 3'b000;

endmodule
