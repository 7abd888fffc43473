// Reset test of rasvel_ctrl: unknown inputs through reset, then a count of unknown output bits.
`timescale 1ps/1fs

module reset_bench;

    localparam real REF_PERIOD = 4000.0;
    localparam real CKD4_PERIOD = 666.0;
    localparam int RUN_CYCLES = 32;

    logic        clk, rst_n, ckd4, sign, sat, reg_write;
    logic [14:0] ph_s, ph_f;
    logic [2:0]  count, reg_addr;
    logic [31:0] reg_wdata, reg_rdata;
    logic [4:0]  band, trim;
    logic [62:0] fine;
    logic        frac, realign, div_restart, lock;
    logic [3:0]  mod;
    logic [2:0]  cal;

    rasvel_ctrl u_ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .ckd4        (ckd4),
        .ph_s        (ph_s),
        .ph_f        (ph_f),
        .count       (count),
        .sign        (sign),
        .sat         (sat),
        .reg_write   (reg_write),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .band        (band),
        .fine        (fine),
        .frac        (frac),
        .mod         (mod),
        .trim        (trim),
        .cal         (cal),
        .realign     (realign),
        .div_restart (div_restart),
        .lock        (lock)
    );

    // UNKNOWN INPUTS
    // Every input but reset takes X, Z and mixed words in turn, the clocks included.
    task automatic unknown_inputs(input int round);
        case (round % 3)
            0: begin
                clk = 1'bx;
                ckd4 = 1'bz;
                ph_s = 'x;
                ph_f = 'z;
                count = 'x;
                sign = 1'bz;
                sat = 1'bx;
                reg_write = 1'bx;
                reg_addr = 'z;
                reg_wdata = 'x;
            end
            1: begin
                clk = 1'bz;
                ckd4 = 1'bx;
                ph_s = 15'b10x0z1x0z1x0z10;
                ph_f = 'x;
                count = 3'bz1x;
                sign = 1'bx;
                sat = 1'bz;
                reg_write = 1'bz;
                reg_addr = 3'b0x1;
                reg_wdata = 32'hx5z0_a5xz;
            end
            default: begin
                clk = 1'b1;
                ckd4 = 1'b0;
                ph_s = 'z;
                ph_f = 15'bx1z0x1z0x1z0x1z;
                count = 'z;
                sign = 1'b1;
                sat = 1'bx;
                reg_write = 1'b1;
                reg_addr = 'x;
                reg_wdata = 'z;
            end
        endcase
    endtask

    // KNOWN INPUTS
    // The rings rest on their start pattern, and the clocks run at their loop rates.
    logic clocks_on;

    initial clocks_on = 1'b0;

    always begin
        wait (clocks_on);
        #(REF_PERIOD / 2) clk = ~clk;
    end

    always begin
        wait (clocks_on);
        #(CKD4_PERIOD / 2) ckd4 = ~ckd4;
    end

    task automatic known_inputs();
        for (int i = 0; i < 15; i++) begin
            ph_s[i] = i[0];
            ph_f[i] = i[0];
        end
        count = '0;
        sign = 1'b1;
        sat = 1'b0;
        reg_write = 1'b0;
        reg_addr = 3'd1;
        reg_wdata = '0;
        clk = 1'b0;
        ckd4 = 1'b0;
        clocks_on = 1'b1;
    endtask

    // UNKNOWN OUTPUT BITS
    // A bit counts once, however often it is seen unknown, and reg_rdata is read at every address.
    logic [62:0] bad_fine;
    logic [31:0] bad_rdata;
    logic [4:0]  bad_band, bad_trim;
    logic [3:0]  bad_mod;
    logic [2:0]  bad_cal;
    logic        bad_frac, bad_realign, bad_restart, bad_lock;

    function automatic logic [62:0] unknown_bits(input logic [62:0] value);
        logic [62:0] result;
        for (int i = 0; i < 63; i++)
            result[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
        return result;
    endfunction

    task automatic look();
        logic [2:0] held;
        bad_fine |= unknown_bits(fine);
        bad_band |= 5'(unknown_bits(63'(band)));
        bad_trim |= 5'(unknown_bits(63'(trim)));
        bad_mod |= 4'(unknown_bits(63'(mod)));
        bad_cal |= 3'(unknown_bits(63'(cal)));
        bad_frac |= 1'(unknown_bits(63'(frac)));
        bad_realign |= 1'(unknown_bits(63'(realign)));
        bad_restart |= 1'(unknown_bits(63'(div_restart)));
        bad_lock |= 1'(unknown_bits(63'(lock)));
        held = reg_addr;
        for (int addr = 0; addr < 8; addr++) begin
            reg_addr = 3'(addr);
            #1.0;
            bad_rdata |= 32'(unknown_bits(63'(reg_rdata)));
        end
        reg_addr = held;
        #1.0;
    endtask

    task automatic report();
        int total;
        total = $countones(bad_fine) + $countones(bad_rdata) + $countones(bad_band) + $countones(bad_trim)
              + $countones(bad_mod) + $countones(bad_cal) + bad_frac + bad_realign + bad_restart + bad_lock;
        if (bad_fine != 0) $display("unknown fine bits %h", bad_fine);
        if (bad_rdata != 0) $display("unknown reg_rdata bits %h (over every address)", bad_rdata);
        if (bad_band != 0) $display("unknown band bits %b", bad_band);
        if (bad_trim != 0) $display("unknown trim bits %b", bad_trim);
        if (bad_mod != 0) $display("unknown mod bits %b", bad_mod);
        if (bad_cal != 0) $display("unknown cal bits %b", bad_cal);
        if (bad_frac) $display("frac unknown");
        if (bad_realign) $display("realign unknown");
        if (bad_restart) $display("div_restart unknown");
        if (bad_lock) $display("lock unknown");
        $display("reset_unknowns = %0d", total);
    endtask

    // SEQUENCE
    initial begin
        {bad_fine, bad_rdata, bad_band, bad_trim, bad_mod, bad_cal} = '0;
        {bad_frac, bad_realign, bad_restart, bad_lock} = '0;

        // reset asserted with every other input unknown
        rst_n = 1'b1;
        unknown_inputs(0);
        #100.0;
        rst_n = 1'b0;
        for (int round = 0; round < 6; round++)
            #(REF_PERIOD / 2) unknown_inputs(round);

        // inputs known, reset still held, then released between clock edges
        known_inputs();
        #(4 * REF_PERIOD);
        look();
        #(REF_PERIOD / 4);
        rst_n = 1'b1;

        repeat (RUN_CYCLES) begin
            @(posedge clk);
            #(REF_PERIOD / 4);
            look();
        end
        report();
        $finish;
    end

endmodule
