// Model bench logic for d_cosim: rasvel_ctrl with the behavioural TDC, driven through its register port.
`timescale 1ps/1fs

module model_cosim (
    input  logic         ref_clk,
    input  logic         ckv,
    input  logic         ckd4,
    input  logic         rst_n,
    output logic [4:0]   band,
    output logic [62:32] fine_high,     // d_cosim passes at most 32 bits a port
    output logic [31:0]  fine_low,
    output logic         frac,
    output logic [3:0]   mod,
    output logic         hold,          // divider held while high, restarted as it falls
    output logic         lock,
    output logic         done           // the case list has ended
);

    localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1;

    // CASE LIST
    // ngspice lowers the case of every plusarg, so the names are lower case.
    int  first_ratio, low_ratio, high_ratio, lock_limit, relock_limit, settle_cycles, response_cycles;
    int  hold_cycles, phases, steps;
    real step_ps, phase_shift_ps, shift_ps;

    initial begin
        if (!$value$plusargs("first_ratio=%d", first_ratio)) first_ratio = 24;
        if (!$value$plusargs("low_ratio=%d", low_ratio)) low_ratio = 14;
        if (!$value$plusargs("high_ratio=%d", high_ratio)) high_ratio = 28;
        if (!$value$plusargs("lock_limit=%d", lock_limit)) lock_limit = 3000;
        if (!$value$plusargs("relock_limit=%d", relock_limit)) relock_limit = 800;
        if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 48;
        if (!$value$plusargs("response=%d", response_cycles)) response_cycles = 160;
        if (!$value$plusargs("hold=%d", hold_cycles)) hold_cycles = 64;
        if (!$value$plusargs("phases=%d", phases)) phases = 8;
        if (!$value$plusargs("steps=%d", steps)) steps = 3;
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 80.0;
        if (!$value$plusargs("phase_shift_ps=%f", phase_shift_ps)) phase_shift_ps = 1250.0;
        if (!$value$plusargs("shift_ps=%f", shift_ps)) shift_ps = 1000.0;
    end

    // REFERENCE SEEN BY THE LOGIC
    // The logic and the TDC see REF through a delay. A phase step lowers it, and every ratio write
    // raises it by phase_shift_ps, 5/16 of a period, so successive relocks start from CKV phases
    // spread over the period. Changes are made just after a rising edge and the delay only falls
    // by a small step, so no edge overtakes another.
    logic ref_seen, clk;

    initial ref_seen = 1'b1;

    always @(ref_clk)
        ref_seen <= #(shift_ps) ref_clk;

    assign clk = ~ref_seen;

    // POWER-ON EDGE
    // The shim sets the input ports before the flops wait on them, so a 1 fs pulse gives the
    // asynchronous reset its falling edge.
    logic start, reset_n;

    initial begin
        start = 1'b1;
        #0.001 start = 1'b0;
    end

    assign reset_n = rst_n | start;

    // DESIGN AND TDC
    logic        reg_write, div_restart, realign, sign, sat;
    logic [2:0]  reg_addr, cal, count;
    logic [31:0] reg_wdata, reg_rdata;
    logic [62:0] fine;
    logic [4:0]  trim;
    logic [14:0] ph_s, ph_f;

    rasvel_ctrl u_ctrl (
        .clk         (clk),
        .rst_n       (reset_n),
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

    plant_tdc u_tdc (
        .ref_clk (ref_seen),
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

    assign fine_high = fine[62:32];
    assign fine_low = fine[31:0];

    // DIVIDER RESTART
    // The divider is held from the request until the next rising edge of REF, as seen by the
    // logic, and once more from power-up to the first edge so that every run starts alike.
    initial hold = 1'b1;

    always @(posedge div_restart)
        hold = 1'b1;

    always @(posedge ref_seen)
        if (hold && reset_n)
            hold = 1'b0;

    // RECORD
    // One line a cycle, written after the logic's edge: the state, the words and the scaled gains.
    int file, cycle, event_code, event_value, event_edge, edge_index;

    initial begin
        cycle = 0;
        edge_index = -1;
        event_edge = 0;
        event_code = 0;
        event_value = 0;
        file = $fopen("model_cycles.txt", "w");
        $fdisplay(file, {"time_ps cycle lock state ratio band fine_32 error_32 valid saturated kp ki gain trim ",
                         "shift_ps event value edge"});
    end

    // Events are numbered by the last rising edge of REF itself, counted from its first at 2.5 ns.
    // REF starts high, which the shim may pass on as an edge at time 0.
    always @(posedge ref_clk)
        if ($realtime > 1000.0)
            edge_index = edge_index + 1;

    always @(posedge clk) begin
        #1;
        cycle = cycle + 1;
        if (file != 0) begin
            $fdisplay(file, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.3f %0d %0d %0d", $realtime,
                      cycle, lock === 1'b1, u_ctrl.state_code, u_ctrl.ratio, band, u_ctrl.fine_word, u_ctrl.error,
                      u_ctrl.code_valid === 1'b1, u_ctrl.code_saturated === 1'b1, u_ctrl.kp, u_ctrl.ki, u_ctrl.gain,
                      trim, shift_ps, event_code, event_value, event_edge);
            $fflush(file);
        end
        event_code = 0;
        event_value = 0;
        event_edge = 0;
    end

    // REGISTER PORT
    initial begin
        reg_write = 1'b0;
        reg_addr = STATUS;
        reg_wdata = '0;
    end

    task automatic write_ratio(input int value);
        @(posedge clk);
        #100.0;
        reg_addr = CTRL;
        reg_wdata = 32'h100 | 32'(value);
        reg_write = 1'b1;
        @(posedge clk);
        #100.0;
        reg_write = 1'b0;
        reg_addr = STATUS;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_lock(input int limit);
        int waited;
        waited = 0;
        @(posedge clk);
        while (lock !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited = waited + 1;
        end
    endtask

    // Ratio write at the next edge, with the phase shift of a relock case when asked.
    task automatic change(input int value, input logic shifted);
        @(posedge ref_clk);
        #10.0;
        if (shifted)
            shift_ps = shift_ps + phase_shift_ps;
        write_ratio(value);
        event_code = 1;
        event_value = value;
        event_edge = edge_index;
    endtask

    // Phase step: REF reaches the logic step_ps earlier, so REF leads CKV by more and the codes
    // stay on REF's side of the TDC's zero.
    task automatic phase_step();
        @(posedge ref_clk);
        #10.0;
        shift_ps = shift_ps - step_ps;
        event_code = 2;
        event_value = $rtoi(step_ps);
        event_edge = edge_index;
    endtask

    // Steps in the same direction, each from the end of the last one's response.
    task automatic responses();
        cycles(settle_cycles);
        repeat (steps) begin
            phase_step();
            cycles(response_cycles);
        end
    endtask

    task automatic response(input int value, input logic shifted);
        change(value, shifted);
        wait_lock(relock_limit);
        responses();
    endtask

    // SEQUENCE
    initial done = 1'b0;

    initial begin
        @(posedge reset_n);
        cycles(4);
        write_ratio(first_ratio);
        event_code = 1;
        event_value = first_ratio;
        event_edge = edge_index;
        wait_lock(lock_limit);
        responses();

        // RESPONSE AT EACH RATIO
        response(low_ratio, 1'b0);
        response(high_ratio, 1'b1);

        // RELOCK CASES
        for (int k = 0; k < phases; k++) begin
            if (k > 0) begin
                change(high_ratio, 1'b1);
                wait_lock(relock_limit);
                cycles(hold_cycles);
            end
            change(low_ratio, 1'b1);
            wait_lock(relock_limit);
            cycles(hold_cycles);
        end
        event_code = 3;
        event_edge = edge_index;
        cycles(2);
        #2;
        $fclose(file);
        file = 0;
        done = 1'b1;
    end

endmodule
