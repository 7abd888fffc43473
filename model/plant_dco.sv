// Ring DCO of the logic bench, its period linear in the fine loads within each band.
`timescale 1ps/1fs

module plant_dco (
    input  logic [4:0]  band,
    input  logic [62:0] fine,       // thermometer, every high bit is one load
    input  logic        frac,       // one more fine load
    output logic        out
);

    localparam int BANDS = 32;
    localparam int FINE_MAX = 63;

    // BAND TABLE
    // Frequencies at fine 0 and fine 63 from the dco bench at tt, CI run of commit 0083244
    // (dco_bands.json). Band 0 is the fastest, since every band bit adds capacitance.
    real empty_ghz [BANDS];
    real full_ghz [BANDS];
    real scale;                     // every frequency times this, to move the bands off the targets

    task automatic load_table();
        empty_ghz[0] = 10.421390;  full_ghz[0] = 8.914842;
        empty_ghz[1] = 9.175275;   full_ghz[1] = 7.932388;
        empty_ghz[2] = 8.155310;   full_ghz[2] = 7.135348;
        empty_ghz[3] = 7.328418;   full_ghz[3] = 6.480615;
        empty_ghz[4] = 6.644027;   full_ghz[4] = 5.932034;
        empty_ghz[5] = 6.075095;   full_ghz[5] = 5.469249;
        empty_ghz[6] = 5.593540;   full_ghz[6] = 5.071784;
        empty_ghz[7] = 5.179849;   full_ghz[7] = 4.728571;
        empty_ghz[8] = 4.824202;   full_ghz[8] = 4.428304;
        empty_ghz[9] = 4.512921;   full_ghz[9] = 4.163949;
        empty_ghz[10] = 4.239091;  full_ghz[10] = 3.928702;
        empty_ghz[11] = 3.996586;  full_ghz[11] = 3.718431;
        empty_ghz[12] = 3.779770;  full_ghz[12] = 3.529576;
        empty_ghz[13] = 3.584959;  full_ghz[13] = 3.358861;
        empty_ghz[14] = 3.409293;  full_ghz[14] = 3.203695;
        empty_ghz[15] = 3.249938;  full_ghz[15] = 3.062289;
        empty_ghz[16] = 3.105280;  full_ghz[16] = 2.933400;
        empty_ghz[17] = 2.972382;  full_ghz[17] = 2.814338;
        empty_ghz[18] = 2.850260;  full_ghz[18] = 2.704609;
        empty_ghz[19] = 2.737825;  full_ghz[19] = 2.602968;
        empty_ghz[20] = 2.633976;  full_ghz[20] = 2.508822;
        empty_ghz[21] = 2.537591;  full_ghz[21] = 2.421166;
        empty_ghz[22] = 2.448038;  full_ghz[22] = 2.339429;
        empty_ghz[23] = 2.364496;  full_ghz[23] = 2.262994;
        empty_ghz[24] = 2.286691;  full_ghz[24] = 2.191520;
        empty_ghz[25] = 2.213646;  full_ghz[25] = 2.124324;
        empty_ghz[26] = 2.145149;  full_ghz[26] = 2.061146;
        empty_ghz[27] = 2.080721;  full_ghz[27] = 2.001536;
        empty_ghz[28] = 2.020091;  full_ghz[28] = 1.945377;
        empty_ghz[29] = 1.962864;  full_ghz[29] = 1.892194;
        empty_ghz[30] = 1.908811;  full_ghz[30] = 1.841908;
        empty_ghz[31] = 1.857600;  full_ghz[31] = 1.794162;
        if (!$value$plusargs("dco_scale=%f", scale)) scale = 1.0;
    endtask

    // PERIOD
    // Taken anew whenever the code moves, which is far less often than the ring toggles.
    real half;
    logic ready;

    initial ready = 1'b0;

    always @(band, fine, frac, ready) begin
        int index;
        real empty, full;
        if (ready) begin
            index = $isunknown(band) ? BANDS - 1 : int'(band);
            empty = 1000.0 / (empty_ghz[index] * scale);
            full = 1000.0 / (full_ghz[index] * scale);
            half = (empty + (full - empty) * ($countones(fine) + (frac === 1'b1)) / FINE_MAX) / 2.0;
        end
    end

    // OSCILLATOR
    // A code change acts from the next half period, as the ring's stages see it.
    real last_toggle, period_half;
    longint toggles;

    initial begin
        load_table();
        ready = 1'b1;
        out = 1'b0;
        toggles = 0;
        last_toggle = 0.0;
        #0.001;
        forever begin
            period_half = half;
            #(period_half);
            out = ~out;
            toggles = toggles + 1;
            last_toggle = $realtime;
        end
    end

    // Cycles since time 0, for the bench's frequency readings.
    function automatic real phase();
        return (toggles + ($realtime - last_toggle) / period_half) / 2.0;
    endfunction

endmodule
