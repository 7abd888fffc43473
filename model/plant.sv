// Behavioural analog side of Rasvel for the logic bench: DCO, dividers and TDC.
`timescale 1ps/1fs

module plant (
    input  logic        ref_clk,
    input  logic [4:0]  band,
    input  logic [62:0] fine,
    input  logic        frac,
    input  logic [3:0]  mod,
    input  logic [4:0]  trim,
    input  logic [2:0]  cal,
    input  logic        realign,
    input  logic        div_restart,
    output logic        dco,
    output logic        ckv,
    output logic        ckd4,
    output logic [14:0] ph_s,
    output logic [14:0] ph_f,
    output logic [2:0]  count,
    output logic        sign,
    output logic        sat
);

    plant_dco u_dco (
        .band (band),
        .fine (fine),
        .frac (frac),
        .out  (dco)
    );

    plant_divider u_divider (
        .dco     (dco),
        .ref_clk (ref_clk),
        .mod     (mod),
        .restart (div_restart),
        .ckv     (ckv),
        .ckd4    (ckd4)
    );

    plant_tdc u_tdc (
        .ref_clk (ref_clk),
        .ckv     (ckv),
        .cal     (cal),
        .trim    (trim),
        .realign (realign),
        .ph_s    (ph_s),
        .ph_f    (ph_f),
        .count   (count),
        .sign    (sign),
        .sat     (sat)
    );

endmodule
