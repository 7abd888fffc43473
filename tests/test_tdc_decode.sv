// Replays raw TDC samples from a file through tdc_decode, or through rasvel_loop, and prints each cycle.
`timescale 1ps/1ps

// DECODE ALONE
module test_tdc_decode;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [14:0] ph_s;
    logic [2:0] count;
    logic sign, sat;
    logic [3:0] lead;
    logic signed [9:0] code;
    logic saturated, valid, realign;
    integer file, fields, out, value;
    integer level_word, laps, sign_in, sat_in;

    tdc_decode dut (.clk, .rst_n, .ph_s, .count, .sign, .sat, .lead, .code, .saturated, .valid, .realign);

    initial begin
        if (!$value$plusargs("lead=%d", value)) $fatal(1, "+lead is missing");
        lead = value[3:0];
        file = $fopen("samples.txt", "r");
        if (file == 0) $fatal(1, "samples.txt is missing");
        out = $fopen("codes.txt", "w");
        ph_s = '0; count = '0; sign = 1'b0; sat = 1'b0;
        #500 rst_n = 1'b0;
        #500 $fdisplay(out, "%0d", realign);
        rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d\n", level_word, laps, sign_in, sat_in);
            if (fields != 4 || $isunknown({level_word, laps, sign_in, sat_in})) $fatal(1, "unreadable sample line");
            ph_s = level_word[14:0];
            count = laps[2:0];
            sign = sign_in[0];
            sat = sat_in[0];
            #1000 clk = 1'b1;
            #1 $fdisplay(out, "%0d %0d %0d %0d", code, saturated, valid, realign);
            #999 clk = 1'b0;
        end
        $fclose(out);
        $finish;
    end
endmodule

// WHOLE CONTROLLER
module test_ctrl;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic ckd4 = 1'b0;
    logic [14:0] ph_s;
    logic [2:0] count;
    logic sign, sat;
    logic [4:0] trim_preset;
    logic [3:0] lead_preset;
    logic signed [14:0] offset_preset;
    logic [9:0] kp, ki;
    logic [4:0] band, trim;
    logic [62:0] fine;
    logic frac, realign, lock;
    logic [3:0] mod;
    logic [2:0] cal;
    integer file, fields, out, value;
    integer level_word, laps, sign_in, sat_in;

    rasvel_loop dut (
        .clk, .rst_n, .ckd4, .ph_s, .ph_f(15'd0), .count, .sign, .sat,
        .band_preset(5'd8), .fine_preset(11'd1024), .mod_preset(4'd12), .trim_preset, .lead_preset,
        .offset_preset, .kp, .ki, .band, .fine, .frac, .mod, .trim, .cal, .realign, .lock
    );

    always #125 ckd4 = ~ckd4;

    initial begin
        if (!$value$plusargs("lead=%d", value)) $fatal(1, "+lead is missing");
        lead_preset = value[3:0];
        if (!$value$plusargs("trim=%d", value)) $fatal(1, "+trim is missing");
        trim_preset = value[4:0];
        if (!$value$plusargs("offset=%d", value)) $fatal(1, "+offset is missing");
        offset_preset = value[14:0];
        if (!$value$plusargs("kp=%d", value)) $fatal(1, "+kp is missing");
        kp = value[9:0];
        if (!$value$plusargs("ki=%d", value)) $fatal(1, "+ki is missing");
        ki = value[9:0];
        file = $fopen("samples.txt", "r");
        if (file == 0) $fatal(1, "samples.txt is missing");
        out = $fopen("codes.txt", "w");
        ph_s = '0; count = '0; sign = 1'b0; sat = 1'b0;
        #500 rst_n = 1'b0;
        #500 rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d\n", level_word, laps, sign_in, sat_in);
            if (fields != 4 || $isunknown({level_word, laps, sign_in, sat_in})) $fatal(1, "unreadable sample line");
            ph_s = level_word[14:0];
            count = laps[2:0];
            sign = sign_in[0];
            sat = sat_in[0];
            #1000 clk = 1'b1;
            #1 $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", dut.code, dut.valid, dut.saturated, realign,
                         dut.fine_word, dut.u_lock.steady, lock, trim, cal);
            #999 clk = 1'b0;
        end
        $fclose(out);
        $finish;
    end
endmodule
