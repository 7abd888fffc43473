`include "constants.vams"
`include "disciplines.vams"

module rasvel_divider(vdd, vss, freq, mod, div_out, ckd4, ckv);
    inout vdd, vss, div_out, ckd4, ckv;
    input freq;
    input [0:3] mod;
    electrical vdd, vss, freq, div_out, ckd4, ckv;
    electrical [0:3] mod;

    (* type = "instance" *) parameter real tdelay = 60e-12 from [0:inf);        // DCO edge to div_out
    (* type = "instance" *) parameter real tdelay4 = 30e-12 from [0:inf);       // DCO edge to ckd4
    (* type = "instance" *) parameter real tsetup = 10e-12 from [0:inf);        // retime setup
    (* type = "instance" *) parameter real tretime = 20e-12 from [0:inf);       // retime clock to q
    (* type = "instance" *) parameter real trise = 10e-12 from (0:inf);         // 10-90% edge time
    (* type = "instance" *) parameter real rout = 200 from (0:inf);
    (* type = "instance" *) parameter real cout = 1e-15 from [0:inf);
    (* type = "instance" *) parameter real phase0 = 0;                          // div_out cycles at tstart, before the delay
    (* type = "instance" *) parameter real phase4 = 0;                          // ckd4 cycles at tstart, before the delay
    (* type = "instance" *) parameter real tstart = 0 from [0:inf);            // phases held until then

    genvar i;
    integer modulus, late, running;
    real vmid, swing, f, ratio, phase, phase_d4, gain;

    analog begin
        vmid = 0.5 * (V(vdd) + V(vss));
        swing = V(vdd, vss);
        // Floor on f, so the first Newton iterates (freq at 0 V) stay finite.
        f = max(1e9 * V(freq, vss), 1e6);

        // RATIO
        modulus = 0;
        for (i = 0; i < 4; i = i + 1)
            if (V(mod[i]) > vmid)
                modulus = modulus + (1 << i);
        if (modulus < 1)
            modulus = 1;
        ratio = 2 * modulus;

        // PHASES
        // Integrating f/N keeps the output phase continuous when the ratio changes.
        running = ($abstime >= tstart) ? 1 : 0;
        phase = phase0 + idt(running * f / ratio, 0);
        phase_d4 = phase4 + idt(running * f / 4, 0);

        // DIVIDER OUTPUT
        // 2.197 is the tanh argument span from 10% to 90%.
        gain = 2.197 * ratio / (`M_TWO_PI * f * trise);
        I(div_out, vss) <+ (V(div_out, vss) - 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * (phase - tdelay * f / ratio)))))
            / rout + ddt(cout * V(div_out, vss));

        // IDEAL RETIME
        // CKV leaves on the first DCO edge that meets setup after div_out, plus clock to q.
        late = floor((tdelay + tsetup) * f) + 1;
        I(ckv, vss) <+ (V(ckv, vss) - 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * (phase - (late + tretime * f) / ratio)))))
            / rout + ddt(cout * V(ckv, vss));

        // DCO DIVIDED BY 4
        gain = 2.197 * 4 / (`M_TWO_PI * f * trise);
        I(ckd4, vss) <+ (V(ckd4, vss) - 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * (phase_d4 - tdelay4 * f / 4)))))
            / rout + ddt(cout * V(ckd4, vss));
    end
endmodule
