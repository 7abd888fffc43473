`include "constants.vams"
`include "disciplines.vams"

module rasvel_model_divider(vdd, vss, freq, mod, hold, ckd4, ckv);
    inout vdd, vss, ckd4, ckv;
    input freq, hold;
    input [0:3] mod;
    electrical vdd, vss, freq, hold, ckd4, ckv;
    electrical [0:3] mod;

    (* type = "instance" *) parameter real trestart = 100e-12 from [0:inf);     // end of hold to the next CKV rise
    (* type = "instance" *) parameter real fref = 250e6 from (0:inf);
    (* type = "instance" *) parameter real tdelay4 = 30e-12 from [0:inf);       // DCO edge to ckd4
    (* type = "instance" *) parameter real trise = 10e-12 from (0:inf);         // 10-90% edge time
    (* type = "instance" *) parameter real rout = 200 from (0:inf);
    (* type = "instance" *) parameter real cckv = 1e-15 from [0:inf);
    (* type = "instance" *) parameter real tstart = 0 from [0:inf);            // ckd4 held until then
    (* type = "instance" *) parameter real tfine = 0.25e-12 from (0:inf);       // step bound at a CKV rise

    genvar i;
    integer modulus;
    real vmid, swing, f, ratio, held, phase, phase_d4, gain, togo;

    analog begin
        vmid = 0.5 * (V(vdd) + V(vss));
        swing = V(vdd, vss);
        f = max(1e9 * V(freq, vss), 1e6);

        // RATIO
        modulus = 0;
        for (i = 0; i < 4; i = i + 1)
            if (V(mod[i]) > vmid)
                modulus = modulus + (1 << i);
        if (modulus < 1)
            modulus = 1;
        ratio = 2 * modulus;

        // CKV PHASE
        // OpenVAF's idt gives 0 while its assert input is true and integrates from 0 after it, so a
        // hold from the logic restarts the divider. The offset puts the next CKV rise trestart later.
        held = (V(hold) > vmid) ? 1 : 0;
        phase = 1 - trestart * fref + idt(f / ratio, 0, held);

        // Steps shrink towards every CKV rise, so the logic sees it within tfine of its true time.
        togo = (floor(phase) + 1 - phase) * ratio / f;
        $bound_step(max(tfine, 0.5 * togo));

        gain = 2.197 * ratio / (`M_TWO_PI * f * trise);
        I(ckv, vss) <+ (V(ckv, vss) - 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * phase)))) / rout
            + ddt(cckv * V(ckv, vss));

        // DCO DIVIDED BY 4
        // ckd4 only feeds a count, so its output has no capacitance and sets no step.
        phase_d4 = idt((($abstime >= tstart) ? 1 : 0) * f / 4, 0);
        gain = 2.197 * 4 / (`M_TWO_PI * f * trise);
        I(ckd4, vss) <+ (V(ckd4, vss) - 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * (phase_d4 - tdelay4 * f / 4)))))
            / rout;
    end
endmodule
