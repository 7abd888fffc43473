// Self-checking testbench of rasvel_ctrl closed around the behavioural plant, one case a run.
`timescale 1ps/1fs

module logic_bench;

    localparam real REF_PERIOD = 4000.0;
    localparam real SAMPLE_DELAY = 600.0;   // REF fall to the cycle's sample, after the logic's edge
    localparam int CYCLE_LIMIT = 12000;     // the run ends here whatever the case is doing

    localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND = 3'd2, TDC = 3'd4;
    localparam int LOCK = 0, LOSS_OF_LOCK = 1, CAL_FAIL = 2, BAD_WRITE = 3;

    // CASE
    // action: none, ratio (write value), jump (REF phase jump), refuse (write value, then second)
    string action;
    int    ratio, value, second, lock_limit, relock_limit, hold_cycles, settle_cycles;
    real   jump_ps, jump_rings;
    logic  expect_fail;

    initial begin
        if (!$value$plusargs("action=%s", action)) action = "none";
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 24;
        if (!$value$plusargs("value=%d", value)) value = 24;
        if (!$value$plusargs("second=%d", second)) second = -1;
        if (!$value$plusargs("lock_limit=%d", lock_limit)) lock_limit = 4000;
        if (!$value$plusargs("relock_limit=%d", relock_limit)) relock_limit = 3000;
        if (!$value$plusargs("hold=%d", hold_cycles)) hold_cycles = 96;
        if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 48;
        if (!$value$plusargs("jump_ps=%f", jump_ps)) jump_ps = 0.0;
        if (!$value$plusargs("jump_rings=%f", jump_rings)) jump_rings = 0.0;
        expect_fail = $test$plusargs("expect_fail");
    end

    // REFERENCE
    // REF starts high and falls at 0.5 ns, then rises every 4 ns from 2.5 ns. A phase jump
    // stretches or shortens one low phase, so every later edge moves by it.
    logic ref_clk, clk;
    real  shift;

    initial begin
        shift = 0.0;
        ref_clk = 1'b1;
        #500.0;
        ref_clk = 1'b0;
        #2000.0;
        forever begin
            ref_clk = 1'b1;
            #(REF_PERIOD / 2);
            ref_clk = 1'b0;
            #(REF_PERIOD / 2 + shift);
            shift = 0.0;
        end
    end

    assign clk = ~ref_clk;

    // DESIGN AND PLANT
    logic        rst_n, reg_write;
    logic [2:0]  reg_addr;
    logic [31:0] reg_wdata, reg_rdata;
    logic [4:0]  band, trim;
    logic [62:0] fine;
    logic        frac, realign, div_restart, lock;
    logic [3:0]  mod;
    logic [2:0]  cal, count;
    logic        dco, ckv, ckd4, sign, sat;
    logic [14:0] ph_s, ph_f;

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

    plant u_plant (
        .ref_clk     (ref_clk),
        .band        (band),
        .fine        (fine),
        .frac        (frac),
        .mod         (mod),
        .trim        (trim),
        .cal         (cal),
        .realign     (realign),
        .div_restart (div_restart),
        .dco         (dco),
        .ckv         (ckv),
        .ckd4        (ckd4),
        .ph_s        (ph_s),
        .ph_f        (ph_f),
        .count       (count),
        .sign        (sign),
        .sat         (sat)
    );

    // REGISTER PORT
    // Writes are set up after one rising edge of clk and taken at the next.
    initial begin
        reg_write = 1'b0;
        reg_addr = STATUS;
        reg_wdata = '0;
    end

    task automatic write_register(input logic [2:0] addr, input logic [31:0] data);
        @(posedge clk);
        #100.0;
        reg_addr = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge clk);
        #100.0;
        reg_write = 1'b0;
        reg_addr = STATUS;
    endtask

    // The read port is combinational, so a read moves the address for 1 ps and puts it back. A
    // write in progress is not disturbed, since the address is taken only at clk's edge.
    task automatic read_register(input logic [2:0] addr, output logic [31:0] data);
        logic [2:0] held;
        held = reg_addr;
        reg_addr = addr;
        #1.0;
        data = reg_rdata;
        reg_addr = held;
        #1.0;
    endtask

    // CYCLE RECORD
    // One row a reference cycle, written after the logic has taken the cycle's code: the DCO
    // phase at REF's rising edge and the CKV edge nearest to it, for the frequency and phase
    // readings of the bench.
    int     record, cycle, event_code, target_ratio, failures, checks, saturated, unaligned;
    real    ref_time, dco_phase, last_ckv, ckv_before, ckv_after, error_ps;
    logic   lock_seen, lock_fell, lost_flag;
    logic [31:0] status;
    event   sampled;

    initial begin
        cycle = 0;
        event_code = 0;
        target_ratio = 0;
        last_ckv = -1.0e9;
        ckv_before = -1.0e9;
        ckv_after = -1.0;
        lock_seen = 1'b0;
        lock_fell = 1'b0;
        saturated = 0;
        unaligned = 0;
        lost_flag = 1'b0;
        failures = 0;
        checks = 0;
        record = $fopen("record.txt", "w");
        $fdisplay(record, "cycle t_ref_ps dco_cycles error_ps sat realign lock status ratio event");
    end

    // CHECKS
    function automatic string pick(input logic condition, input string chosen, input string other);
        if (condition)
            return chosen;
        return other;
    endfunction

    task automatic check(input string name, input logic passed, input string detail);
        checks = checks + 1;
        if (passed === 1'b1 && detail.len() > 0)
            $display("PASS %s (%s)", name, detail);
        else if (passed === 1'b1)
            $display("PASS %s", name);
        else begin
            failures = failures + 1;
            if (detail.len() > 0)
                $display("FAIL %s: %s", name, detail);
            else
                $display("FAIL %s", name);
        end
    endtask

    task automatic finish();
        show_registers("at the end");
        $display("checks %0d, failed %0d", checks, failures);
        $display("DONE");
        $fclose(record);
        $finish;
    endtask

    always @(posedge ref_clk) begin
        cycle = cycle + 1;
        ref_time = $realtime;
        dco_phase = u_plant.u_dco.phase();
        ckv_before = last_ckv;
        ckv_after = -1.0;
    end

    always @(posedge ckv) begin
        last_ckv = $realtime;
        if (ckv_after < 0.0 && $realtime >= ref_time)
            ckv_after = $realtime;
    end

    // A saturated code must make the logic realign the rings at the reset pulse that follows.
    always @(negedge ref_clk) begin
        logic flagged;
        flagged = sat;
        #300.0;
        if (flagged === 1'b1 && rst_n === 1'b1) begin
            saturated = saturated + 1;
            if (realign !== 1'b1)
                unaligned = unaligned + 1;
        end
    end

    always @(negedge ref_clk) begin
        logic [31:0] word;
        logic flagged, aligned;
        flagged = sat;
        #(SAMPLE_DELAY);
        aligned = realign;
        if (ckv_after >= 0.0 && (ckv_after - ref_time) < (ref_time - ckv_before))
            error_ps = ckv_after - ref_time;
        else
            error_ps = ckv_before - ref_time;
        read_register(STATUS, word);
        status = word;
        if (lock === 1'b1)
            lock_seen = 1'b1;
        else if (lock_seen)
            lock_fell = 1'b1;
        if (word[LOSS_OF_LOCK] === 1'b1)
            lost_flag = 1'b1;
        $fdisplay(record, "%0d %0.3f %0.6f %0.3f %0d %0d %0d %0d %0d %0d", cycle, ref_time, dco_phase, error_ps,
                  flagged === 1'b1, aligned === 1'b1, lock === 1'b1, word[7:0], target_ratio, event_code);
        event_code = 0;
        if (cycle >= CYCLE_LIMIT) begin
            check("cycle_limit", 1'b0, $sformatf("the run reached %0d cycles", CYCLE_LIMIT));
            finish();
        end
        -> sampled;
    end

    task automatic cycles(input int count);
        repeat (count) @(sampled);
    endtask

    // Cycle at which lock is first seen within the limit, or -1.
    task automatic wait_lock(input int limit, output int at);
        at = -1;
        repeat (limit) begin
            @(sampled);
            if (lock === 1'b1) begin
                at = cycle;
                return;
            end
        end
    endtask

    // Whether lock stays up over the next cycles.
    task automatic hold_lock(input int count, output logic held);
        lock_fell = 1'b0;
        repeat (count)
            @(sampled);
        held = !lock_fell && lock === 1'b1;
    endtask

    // Mean CKV - REF at the TDC's pins over the next cycles.
    task automatic mean_error(input int count, output real mean);
        mean = 0.0;
        repeat (count) begin
            @(sampled);
            mean = mean + error_ps / count;
        end
    endtask

    task automatic show_registers(input string label);
        logic [31:0] words [6];
        logic [31:0] word;
        for (int addr = 0; addr < 6; addr++) begin
            read_register(3'(addr), word);
            words[addr] = word;
        end
        $display("registers %s: CTRL %08h STATUS %08h BAND %08h FINE %08h TDC %08h GAIN %08h", label,
                 words[0], words[1], words[2], words[3], words[4], words[5]);
    endtask

    task automatic check_registers();
        logic [31:0] word;
        read_register(STATUS, word);
        check("status_lock", word[LOCK] === lock, $sformatf("STATUS %08h, lock %b", word, lock));
        read_register(BAND, word);
        check("band_register", word[4:0] === band, $sformatf("BAND %08h, band %0d", word, band));
        read_register(TDC, word);
        check("tdc_register", word[4:0] === trim, $sformatf("TDC %08h, trim %0d", word, trim));
    endtask

    // SEQUENCE
    int   locked_at, relocked_at, write_cycle, cleared_at, failed_at;
    logic held;
    real  before_ps, after_ps;
    logic [31:0] word, ctrl_before;

    initial begin
        rst_n = 1'b1;
        #1.0;
        rst_n = 1'b0;
        #999.0;
        rst_n = 1'b1;
        cycles(4);

        // ENABLE
        target_ratio = ratio;
        write_register(CTRL, 32'h100 | 32'(ratio));
        event_code = 1;

        // CALIBRATION THAT CANNOT SUCCEED
        if (expect_fail) begin
            failed_at = -1;
            repeat (lock_limit) begin
                @(sampled);
                if (failed_at < 0 && status[CAL_FAIL] === 1'b1)
                    failed_at = cycle;
            end
            check("cal_fail_set", status[CAL_FAIL] === 1'b1 && failed_at >= 0,
                  pick(failed_at >= 0, $sformatf("from cycle %0d", failed_at), "never set"));
            check("lock_never", !lock_seen && status[LOCK] !== 1'b1, pick(lock_seen, "lock was asserted", ""));
            finish();
        end

        // COLD START
        wait_lock(lock_limit, locked_at);
        check("lock_reached", locked_at >= 0,
              pick(locked_at >= 0, $sformatf("cycle %0d", locked_at), $sformatf("not within %0d cycles", lock_limit)));
        if (locked_at < 0) begin
            check("cal_fail_clear", status[CAL_FAIL] !== 1'b1, "");
            finish();
        end
        show_registers("at lock");
        hold_lock(settle_cycles, held);
        check("lock_held", held, "");
        check("cal_fail_clear", status[CAL_FAIL] === 1'b0, $sformatf("STATUS %02h", status[7:0]));
        check_registers();
        read_register(CTRL, ctrl_before);

        if (action == "none") begin
            hold_lock(hold_cycles, held);
            check("lock_held_to_end", held, "");
        end else if (action == "ratio")
            change_ratio();
        else if (action == "jump" && jump_rings != 0.0)
            jump_whole_rings();
        else if (action == "jump")
            jump_past_lock();
        else if (action == "refuse") begin
            lock_fell = 1'b0;
            refuse_write(value);
            if (second >= 0)
                refuse_write(second);
            hold_lock(hold_cycles, held);
            check("lock_kept", held, "");
            read_register(STATUS, word);
            check("no_loss_of_lock", word[LOSS_OF_LOCK] === 1'b0, $sformatf("STATUS %02h", word[7:0]));
        end else
            check("known_action", 1'b0, action);
        finish();
    end

    // FREQUENCY CHANGE
    task automatic change_ratio();
        target_ratio = value;
        write_register(CTRL, 32'h100 | 32'(value));
        event_code = 1;
        write_cycle = cycle;
        cleared_at = -1;
        repeat (2) begin
            @(sampled);
            if (cleared_at < 0 && lock !== 1'b1)
                cleared_at = cycle;
        end
        check("lock_cleared", cleared_at >= 0,
              pick(cleared_at >= 0, $sformatf("%0d cycles after the write", cleared_at - write_cycle),
                   "lock still asserted two cycles after the write"));
        read_register(CTRL, word);
        check("ctrl_readback", word[4:0] == value && word[8] === 1'b1, $sformatf("CTRL %08h", word));
        wait_lock(relock_limit, relocked_at);
        check("relocked", relocked_at >= 0,
              pick(relocked_at >= 0, $sformatf("lock %0d cycles after the write", relocked_at - write_cycle),
                   $sformatf("not within %0d cycles", relock_limit)));
        if (relocked_at >= 0) begin
            hold_lock(hold_cycles, held);
            check("lock_held_to_end", held, "");
            check("modulus", mod === 4'(value / 2), $sformatf("mod %0d", mod));
            check("cal_fail_clear_after", status[CAL_FAIL] === 1'b0, "");
        end
    endtask

    // REFERENCE PHASE JUMPS
    task automatic jump(input real ps);
        @(posedge ref_clk);
        shift = ps;
        event_code = 2;
        write_cycle = cycle + 1;
        lock_fell = 1'b0;
        saturated = 0;
        unaligned = 0;
        lost_flag = 1'b0;
    endtask

    // Whole slow-ring periods wrap in the samplers. The loop may ride the jump out without losing
    // lock, but it must end at the phase it held before.
    task automatic jump_whole_rings();
        mean_error(32, before_ps);
        jump(jump_rings * 15.0 * u_plant.u_tdc.slow_position);
        cycles(relock_limit);
        check("saturated_seen", saturated > 0, $sformatf("%0d saturated codes", saturated));
        check("realign_after_saturated", unaligned == 0, $sformatf("%0d of %0d saturated codes without realign", unaligned, saturated));
        mean_error(32, after_ps);
        check("phase_restored", after_ps - before_ps < 6.0 && before_ps - after_ps < 6.0,
              $sformatf("CKV - REF %0.1f ps before, %0.1f ps after", before_ps, after_ps));
        hold_lock(hold_cycles, held);
        check("locked_at_end", held, "");
    endtask

    task automatic jump_past_lock();
        jump(jump_ps);
        cleared_at = -1;
        relocked_at = -1;
        repeat (relock_limit) begin
            @(sampled);
            if (cleared_at < 0 && lock !== 1'b1)
                cleared_at = cycle;
            if (cleared_at >= 0 && lock === 1'b1) begin
                relocked_at = cycle;
                break;
            end
        end
        check("lock_dropped", cleared_at >= 0, "");
        check("loss_of_lock_seen", lost_flag, $sformatf("STATUS %02h", status[7:0]));
        check("realign_after_saturated", unaligned == 0, $sformatf("%0d of %0d saturated codes without realign", unaligned, saturated));
        check("relocked", relocked_at >= 0,
              pick(relocked_at >= 0, $sformatf("lock %0d cycles after the jump", relocked_at - write_cycle),
                   $sformatf("not within %0d cycles", relock_limit)));
        if (relocked_at >= 0) begin
            hold_lock(hold_cycles, held);
            check("lock_held_to_end", held, "");
        end
    endtask

    task automatic refuse_write(input int bad_ratio);
        logic [31:0] after;
        logic [3:0]  mod_before;
        mod_before = mod;
        write_register(CTRL, 32'h100 | 32'(bad_ratio));
        event_code = 3;
        cycles(2);
        read_register(STATUS, after);
        check($sformatf("bad_write_set_%0d", bad_ratio), after[BAD_WRITE] === 1'b1, $sformatf("STATUS %02h", after[7:0]));
        read_register(CTRL, after);
        check($sformatf("ctrl_unchanged_%0d", bad_ratio), after === ctrl_before,
              $sformatf("CTRL %08h, was %08h", after, ctrl_before));
        check($sformatf("modulus_unchanged_%0d", bad_ratio), mod === mod_before, $sformatf("mod %0d", mod));
        check($sformatf("lock_unchanged_%0d", bad_ratio), lock === 1'b1, "");
        cycles(30);
    endtask

endmodule
