`include "constants.vams"
`include "disciplines.vams"

module rasvel_dco(vdd, vss, band, fine, frac, out, freq);
    inout vdd, vss, out, freq;
    input [0:4] band;
    input [0:62] fine;
    input frac;
    electrical vdd, vss, out, freq, frac;
    electrical [0:4] band;
    electrical [0:62] fine;

    // PERIOD AT FINE EMPTY AND FULL, PER BAND
    (* type = "instance" *) parameter real tempty0 = 109.197e-12 from (0:inf), tfull0 = 116.304e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty1 = 114.657e-12 from (0:inf), tfull1 = 122.119e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty2 = 120.389e-12 from (0:inf), tfull2 = 128.225e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty3 = 126.409e-12 from (0:inf), tfull3 = 134.636e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty4 = 132.729e-12 from (0:inf), tfull4 = 141.368e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty5 = 139.366e-12 from (0:inf), tfull5 = 148.436e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty6 = 146.334e-12 from (0:inf), tfull6 = 155.858e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty7 = 153.651e-12 from (0:inf), tfull7 = 163.651e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty8 = 161.333e-12 from (0:inf), tfull8 = 171.833e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty9 = 169.400e-12 from (0:inf), tfull9 = 180.425e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty10 = 177.870e-12 from (0:inf), tfull10 = 189.446e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty11 = 186.763e-12 from (0:inf), tfull11 = 198.919e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty12 = 196.102e-12 from (0:inf), tfull12 = 208.864e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty13 = 205.907e-12 from (0:inf), tfull13 = 219.308e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty14 = 216.202e-12 from (0:inf), tfull14 = 230.273e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty15 = 227.012e-12 from (0:inf), tfull15 = 241.787e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty16 = 238.363e-12 from (0:inf), tfull16 = 253.876e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty17 = 250.281e-12 from (0:inf), tfull17 = 266.570e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty18 = 262.795e-12 from (0:inf), tfull18 = 279.898e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty19 = 275.935e-12 from (0:inf), tfull19 = 293.893e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty20 = 289.731e-12 from (0:inf), tfull20 = 308.588e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty21 = 304.218e-12 from (0:inf), tfull21 = 324.017e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty22 = 319.429e-12 from (0:inf), tfull22 = 340.218e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty23 = 335.400e-12 from (0:inf), tfull23 = 357.229e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty24 = 352.170e-12 from (0:inf), tfull24 = 375.091e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty25 = 369.779e-12 from (0:inf), tfull25 = 393.845e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty26 = 388.268e-12 from (0:inf), tfull26 = 413.537e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty27 = 407.681e-12 from (0:inf), tfull27 = 434.214e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty28 = 428.065e-12 from (0:inf), tfull28 = 455.925e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty29 = 449.469e-12 from (0:inf), tfull29 = 478.721e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty30 = 471.942e-12 from (0:inf), tfull30 = 502.657e-12 from (0:inf);
    (* type = "instance" *) parameter real tempty31 = 495.539e-12 from (0:inf), tfull31 = 527.790e-12 from (0:inf);

    (* type = "instance" *) parameter real frac_share = 1.0 from [0:inf);      // modulator load in fine units
    (* type = "instance" *) parameter real trise = 10e-12 from (0:inf);         // 10-90% edge time
    (* type = "instance" *) parameter real rout = 200 from (0:inf);
    (* type = "instance" *) parameter real cout = 1e-15 from [0:inf);
    (* type = "instance" *) parameter real phase0 = 0;                          // cycles at tstart
    (* type = "instance" *) parameter real tstart = 0 from [0:inf);            // phase held until then
    (* type = "instance" *) parameter real vsoft = 0.01 from (0:inf);           // input threshold width

    genvar i;
    integer code;
    real vmid, swing, loads, period_empty, period_full, period, f, phase, gain, level;

    analog begin
        vmid = 0.5 * (V(vdd) + V(vss));
        swing = V(vdd, vss);

        // BAND
        code = 0;
        for (i = 0; i < 5; i = i + 1)
            if (V(band[i]) > vmid)
                code = code + (1 << i);
        case (code)
            0: begin period_empty = tempty0; period_full = tfull0; end
            1: begin period_empty = tempty1; period_full = tfull1; end
            2: begin period_empty = tempty2; period_full = tfull2; end
            3: begin period_empty = tempty3; period_full = tfull3; end
            4: begin period_empty = tempty4; period_full = tfull4; end
            5: begin period_empty = tempty5; period_full = tfull5; end
            6: begin period_empty = tempty6; period_full = tfull6; end
            7: begin period_empty = tempty7; period_full = tfull7; end
            8: begin period_empty = tempty8; period_full = tfull8; end
            9: begin period_empty = tempty9; period_full = tfull9; end
            10: begin period_empty = tempty10; period_full = tfull10; end
            11: begin period_empty = tempty11; period_full = tfull11; end
            12: begin period_empty = tempty12; period_full = tfull12; end
            13: begin period_empty = tempty13; period_full = tfull13; end
            14: begin period_empty = tempty14; period_full = tfull14; end
            15: begin period_empty = tempty15; period_full = tfull15; end
            16: begin period_empty = tempty16; period_full = tfull16; end
            17: begin period_empty = tempty17; period_full = tfull17; end
            18: begin period_empty = tempty18; period_full = tfull18; end
            19: begin period_empty = tempty19; period_full = tfull19; end
            20: begin period_empty = tempty20; period_full = tfull20; end
            21: begin period_empty = tempty21; period_full = tfull21; end
            22: begin period_empty = tempty22; period_full = tfull22; end
            23: begin period_empty = tempty23; period_full = tfull23; end
            24: begin period_empty = tempty24; period_full = tfull24; end
            25: begin period_empty = tempty25; period_full = tfull25; end
            26: begin period_empty = tempty26; period_full = tfull26; end
            27: begin period_empty = tempty27; period_full = tfull27; end
            28: begin period_empty = tempty28; period_full = tfull28; end
            29: begin period_empty = tempty29; period_full = tfull29; end
            30: begin period_empty = tempty30; period_full = tfull30; end
            31: begin period_empty = tempty31; period_full = tfull31; end
            default: begin period_empty = tempty0; period_full = tfull0; end
        endcase

        // FINE LOADS
        // Soft thresholds keep the frequency continuous while a bridge output ramps.
        loads = frac_share * 0.5 * (1 + tanh((V(frac) - vmid) / vsoft));
        for (i = 0; i < 63; i = i + 1)
            loads = loads + 0.5 * (1 + tanh((V(fine[i]) - vmid) / vsoft));

        period = period_empty + (period_full - period_empty) * loads / 63;
        f = 1 / period;
        V(freq, vss) <+ 1e-9 * f;

        // OUTPUT
        // The phase waits for tstart, so the logic can set the word before the clock runs.
        // The tanh crosses 10% to 90% over 2 atanh(0.8) = 2.197 of its argument.
        phase = phase0 + idt(($abstime >= tstart) ? f : 0, 0);
        gain = 2.197 / (`M_TWO_PI * f * trise);
        level = 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * phase)));
        I(out, vss) <+ (V(out, vss) - level) / rout + ddt(cout * V(out, vss));
    end
endmodule
