// Replays raw TDC samples from a file through tdc_decode and prints each registered code.
`timescale 1ps/1ps

module test_tdc_decode;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [14:0] ph;
    logic [5:0] count;
    logic sign, sat;
    logic signed [9:0] code;
    logic saturated;
    integer file, fields, out;
    integer level_word, laps, sign_in, sat_in;

    tdc_decode dut (.clk, .rst_n, .ph, .count, .sign, .sat, .code, .saturated);

    initial begin
        file = $fopen("samples.txt", "r");
        out = $fopen("codes.txt", "w");
        if (file == 0) $fatal(1, "samples.txt is missing");
        ph = '0; count = '0; sign = 1'b0; sat = 1'b0;
        #500 rst_n = 1'b0;
        #500 rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d\n", level_word, laps, sign_in, sat_in);
            if (fields != 4) $fatal(1, "unreadable sample line");
            ph = level_word[14:0];
            count = laps[5:0];
            sign = sign_in[0];
            sat = sat_in[0];
            #1000 clk = 1'b1;
            #1 $fdisplay(out, "%0d %0d", code, saturated);
            #999 clk = 1'b0;
        end
        $fclose(out);
        $finish;
    end
endmodule
