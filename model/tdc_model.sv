// Behavioural vernier TDC with the raw outputs of the circuit: slow-ring levels, lap count, sign and flag.
`timescale 1ps/1fs

module tdc_model (
    input  logic        ref_clk,
    input  logic        ckv,
    output logic [14:0] ph,
    output logic [5:0]  count,
    output logic        sign,
    output logic        sat
);

    localparam int STAGES = 15;
    localparam int LAPS = 8;            // the counter keeps three bits

    // PARAMETERS
    // Times in ps, read from plusargs so one build serves every corner.
    real step;          // trimmed vernier step
    real skew;          // extra CKV path delay inside the TDC
    real slow_step;     // slow ring step, two inverter delays
    real stop;          // REF to the stop timer
    int  head_start;    // slow-ring steps given after arbitration

    initial begin
        if (!$value$plusargs("tdc_step=%f", step)) step = 3.0;
        if (!$value$plusargs("tdc_skew=%f", skew)) skew = 20.0;
        if (!$value$plusargs("tdc_slow_step=%f", slow_step)) slow_step = 30.0;
        if (!$value$plusargs("tdc_stop=%f", stop)) stop = 1600.0;
        if (!$value$plusargs("tdc_head_start=%d", head_start)) head_start = 6;
    end

    // SLOW RING STATE
    // Position counts inverter delays since start. The pending edge sits at the node whose
    // level still equals its input's, and position 0 is just after ph0 rose.
    int unsigned position;
    real residue;       // fraction of a step held by the rings

    function automatic logic [14:0] levels_at(input int unsigned delays);
        int pending, node;
        logic rising, level;
        logic [14:0] result;
        pending = (delays % (2 * STAGES) + 1) % (2 * STAGES);
        node = pending % STAGES;
        rising = (pending < STAGES) ? (node % 2 == 0) : (node % 2 == 1);
        level = ~rising;
        for (int j = 0; j < STAGES; j++)
            result[(node + j) % STAGES] = level ^ j[0];
        return result;
    endfunction

    initial begin
        position = 0;
        residue = 0.0;
        ph = levels_at(0);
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

    task automatic finish(input real lag_time);
        real span, end_time;
        int steps;
        logic flagged;

        // The head start counts as lead, so the fast ring needs that many more steps to catch up.
        span = (lag_time - lead_time) / step + residue + head_start;
        steps = $floor(span);
        end_time = lead_time + steps * slow_step;
        flagged = 1'b0;
        if (steps < 1) begin
            // caught on the first fast edge
            steps = 0;
            end_time = lag_time;
            flagged = 1'b1;
        end else if (end_time > ref_time + stop) begin
            steps = $floor((ref_time + stop - lead_time) / slow_step);
            end_time = ref_time + stop;
            flagged = 1'b1;
        end
        residue = flagged ? 0.0 : span - steps;
        position = position + 2 * steps;
        armed = 1'b0;

        ph <= #(end_time - $realtime) levels_at(position);
        count <= #(end_time - $realtime) 6'((position / (2 * STAGES)) % LAPS);
        sign <= #(end_time - $realtime) ref_first;
        sat <= #(end_time - $realtime) flagged;
    endtask

    task automatic arrive(input logic from_ref);
        if (!armed)
            return;
        if (!started) begin
            started = 1'b1;
            ref_first = from_ref;
            lead_time = $realtime;
        end else if (from_ref != ref_first) begin
            finish($realtime);
        end
    endtask

    // Falling REF clears the arbiter for the next conversion.
    always @(negedge ref_clk) begin
        armed = 1'b1;
        started = 1'b0;
    end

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
            finish($realtime);
    end

endmodule
