// Loop logic for d_cosim around the transistor TDC: rasvel_loop from preset codes.
`timescale 1ps/1fs

module settle_cosim (
    input  logic         ref_clk,
    input  logic         ckd4,
    input  logic         rst_n,
    input  logic [14:0]  ph_s,
    input  logic [14:0]  ph_f,
    input  logic [2:0]   count,
    input  logic         sign,
    input  logic         sat,
    output logic [4:0]   band,
    output logic [62:32] fine_high,     // d_cosim passes at most 32 bits a port
    output logic [31:0]  fine_low,
    output logic         frac,
    output logic [3:0]   mod,
    output logic [4:0]   trim,
    output logic [2:0]   cal,
    output logic         realign,
    output logic         lock
);

    logic [4:0]         band_preset, trim_preset;
    logic [10:0]        fine_preset;
    logic [3:0]         mod_preset, lead_preset;
    logic signed [14:0] offset_preset;
    logic [9:0]         kp, ki;
    logic [62:0]        fine;

    // POWER-ON EDGE
    // The shim sets the input ports before the flops wait on them, so a reset held low from
    // time 0 is never seen as an edge. A 1 fs high pulse gives the asynchronous reset its edge.
    logic start, reset_n;

    initial begin
        start = 1'b1;
        #0.001 start = 1'b0;
    end

    assign reset_n = rst_n | start;

    presets u_presets (
        .band    (band_preset),
        .fine    (fine_preset),
        .modulus (mod_preset),
        .trim    (trim_preset),
        .lead    (lead_preset),
        .offset  (offset_preset),
        .kp      (kp),
        .ki      (ki)
    );

    rasvel_loop u_ctrl (
        .clk           (~ref_clk),
        .rst_n         (reset_n),
        .ckd4          (ckd4),
        .ph_s          (ph_s),
        .ph_f          (ph_f),
        .count         (count),
        .sign          (sign),
        .sat           (sat),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .mod_preset    (mod_preset),
        .trim_preset   (trim_preset),
        .lead_preset   (lead_preset),
        .offset_preset (offset_preset),
        .kp            (kp),
        .ki            (ki),
        .band          (band),
        .fine          (fine),
        .frac          (frac),
        .mod           (mod),
        .trim          (trim),
        .cal           (cal),
        .realign       (realign),
        .lock          (lock)
    );

    assign fine_high = fine[62:32];
    assign fine_low = fine[31:0];

    record u_record (
        .ref_clk   (ref_clk),
        .code      (u_ctrl.code),
        .error     (u_ctrl.error),
        .fine_word (u_ctrl.fine_word),
        .saturated (u_ctrl.saturated),
        .valid     (u_ctrl.valid),
        .lock      (lock)
    );

endmodule
