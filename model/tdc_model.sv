// Behavioural vernier TDC with the raw outputs of the circuit: ring levels, lap count, sign and flag.
`timescale 1ps/1fs

module tdc_model (
    input  logic        ref_clk,
    input  logic        ckv,
    input  logic        realign,
    output logic [14:0] ph_s,
    output logic [14:0] ph_f,
    output logic [2:0]  count,
    output logic        sign,
    output logic        sat
);

    localparam int STAGES = 15;
    localparam int RING = 2 * STAGES;       // inverter delays a ring period
    localparam int LAPS = 8;                // the counter keeps three bits
    localparam real RESET_DELAY = 300.0;    // REF fall to the reset pulse, one timer stage

    // PARAMETERS
    // Times in ps, read from plusargs so one build serves every corner.
    real step;          // trimmed vernier step
    real skew;          // extra CKV path delay inside the TDC
    real slow_step;     // slow ring step, two inverter delays
    real stop;          // REF to the stop timer
    real lead;          // slow ring lead left by a catch, in steps

    initial begin
        if (!$value$plusargs("tdc_step=%f", step)) step = 3.0;
        if (!$value$plusargs("tdc_skew=%f", skew)) skew = 20.0;
        if (!$value$plusargs("tdc_slow_step=%f", slow_step)) slow_step = 30.0;
        if (!$value$plusargs("tdc_stop=%f", stop)) stop = 1600.0;
        if (!$value$plusargs("tdc_lead=%f", lead)) lead = 4.0;
    end

    // RING STATE
    // Position counts slow-ring inverter delays. The pending edge sits at the node whose level
    // still equals its input's, and position 0 is just after node 0 rose. Held is the slow ring's
    // lead over the fast one in steps, the lead plus the residue after a catch.
    int unsigned position;
    real held;

    function automatic logic [14:0] levels_at(input int unsigned delays);
        int pending, node;
        logic rising, level;
        logic [14:0] result;
        pending = (delays % RING + 1) % RING;
        node = pending % STAGES;
        rising = (pending < STAGES) ? (node % 2 == 0) : (node % 2 == 1);
        level = ~rising;
        for (int j = 0; j < STAGES; j++)
            result[(node + j) % STAGES] = level ^ j[0];
        return result;
    endfunction

    // The fast ring trails by the held lead, taken from steps to its own positions.
    task automatic show(input real delay);
        int unsigned behind;
        behind = $rtoi(2.0 * held * step / (slow_step - step) + 0.5);
        ph_s <= #(delay) levels_at(position);
        ph_f <= #(delay) levels_at(position + RING - behind % RING);
        count <= #(delay) 3'((position / RING) % LAPS);
    endtask

    initial begin
        position = RING - 1;
        held = 0.0;
        ph_s = levels_at(position);
        ph_f = ph_s;
        count = '0;
        sign = 1'b0;
        sat = 1'b0;
    end

    // CKV INSIDE THE TDC
    logic ckv_inside;

    initial ckv_inside = 1'b0;

    always @(ckv)
        ckv_inside <= #(skew) ckv;

    // CONVERSION
    real ref_time, lead_time;
    logic armed, started, ref_first;

    initial begin
        armed = 1'b0;
        started = 1'b0;
        ref_first = 1'b0;
    end

    task automatic conclude(input int steps, input real end_time, input logic flagged);
        real delay;
        delay = (end_time > $realtime) ? end_time - $realtime : 0.0;
        position = position + 2 * steps;
        armed = 1'b0;
        show(delay);
        sign <= #(delay) ref_first;
        sat <= #(delay) flagged;
    endtask

    // A stop by the timer leaves the lead the fast ring had not won back, so the next code is
    // wrong unless the logic realigns the rings.
    task automatic time_out(input real lag_time);
        real end_time, fast_run;
        int steps;
        end_time = ref_time + stop;
        steps = $floor((end_time - lead_time) / slow_step);
        fast_run = (lag_time < end_time) ? end_time - lag_time : 0.0;
        held = held + (steps * (slow_step - step) - fast_run) / step;
        if (held < 0.0)
            held = 0.0;
        conclude(steps, end_time, 1'b1);
    endtask

    task automatic catch_up(input real lag_time);
        real span, end_time;
        int steps;
        logic flagged;

        span = (lag_time - lead_time) / step + held;
        steps = $floor(span);
        end_time = lead_time + steps * slow_step;
        if (end_time > ref_time + stop) begin
            time_out(lag_time);
            return;
        end

        // caught on the first fast edge, or wrapped
        flagged = (steps < 1) || (lag_time - lead_time > STAGES * slow_step / 2);
        if (steps < 1) begin
            steps = 0;
            end_time = lag_time;
        end
        held = lead + span - steps;
        conclude(steps, end_time, flagged);
    endtask

    task automatic arrive(input logic from_ref);
        if (!armed)
            return;
        if (!started) begin
            started = 1'b1;
            ref_first = from_ref;
            lead_time = $realtime;
        end else if (from_ref != ref_first) begin
            catch_up($realtime);
        end
    endtask

    always @(posedge ref_clk) begin
        ref_time = $realtime;
        arrive(1'b1);
    end

    always @(posedge ckv_inside)
        arrive(1'b0);

    // A conversion still open at the stop timer ends flagged.
    always @(posedge ref_clk) begin
        #(stop);
        if (armed && started)
            time_out($realtime);
    end

    // RESET PULSE
    // It follows REF's fall by a timer stage, after the logic has read the outputs and set
    // realign, and it clears the arbiter for the next conversion.
    always @(negedge ref_clk) begin
        #(RESET_DELAY);
        if (realign) begin
            position = RING * (position / RING) + RING - 1;
            held = 0.0;
            show(0.0);
        end
        armed = 1'b1;
        started = 1'b0;
    end

endmodule
