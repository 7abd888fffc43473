// Vernier TDC of the logic bench, with its trim, calibration modes and raw outputs.
`timescale 1ps/1fs

module plant_tdc (
    input  logic        ref_clk,
    input  logic        ckv,
    input  logic [2:0]  cal,
    input  logic [4:0]  trim,
    input  logic        realign,
    output logic [14:0] ph_s,       // ph_s[0] is q0, node 0 of the ring the counter counts
    output logic [14:0] ph_f,
    output logic [2:0]  count,
    output logic        sign,
    output logic        sat
);

    localparam int STAGES = 15;
    localparam int RING = 2 * STAGES;       // inverter delays a ring period
    localparam int LAPS = 8;                // the counter keeps three bits
    localparam int WORDS = 32;
    localparam real RESET_DELAY = 300.0;    // REF fall to the reset pulse

    // PARAMETERS
    // Times in ps, from the tdc bench at tt in the CI run of commit 0083244. Its free-running
    // rings give the slow position (29.002 ps) and the step at words 0, 7 and 31 (3.9119, 3.0567
    // and 0.0314 ps). Its lead mode read 7.125 LSB and its zero-input mode 3.5 LSB more, which
    // the skew gives at word 7 (3.5 x 3.0567 ps).
    real slow_position;     // slow ring, two inverter delays
    real step_first;        // vernier step at word 0
    real step_middle;       // at middle_word
    real step_last;         // at word 31
    int  middle_word;
    real skew;              // extra CKV path delay inside the TDC
    real lead;              // slow ring lead left by a catch, in steps
    real stop;              // REF to the stop timer
    real read_delay;        // REF fall to settled outputs in ring-period modes

    initial begin
        if (!$value$plusargs("tdc_slow_position=%f", slow_position)) slow_position = 29.002;
        if (!$value$plusargs("tdc_step_first=%f", step_first)) step_first = 3.9119;
        if (!$value$plusargs("tdc_step_middle=%f", step_middle)) step_middle = 3.0567;
        if (!$value$plusargs("tdc_step_last=%f", step_last)) step_last = 0.0314;
        if (!$value$plusargs("tdc_middle_word=%d", middle_word)) middle_word = 7;
        if (!$value$plusargs("tdc_skew=%f", skew)) skew = 10.698;
        if (!$value$plusargs("tdc_lead=%f", lead)) lead = 7.125;
        if (!$value$plusargs("tdc_stop=%f", stop)) stop = 1600.0;
        if (!$value$plusargs("tdc_read_delay=%f", read_delay)) read_delay = 100.0;
    end

    // TRIM
    // The step falls almost linearly with the word, drawn as two lines through the three words.
    function automatic real step_at(input int word);
        if (word <= middle_word)
            return step_first + (step_middle - step_first) * word / middle_word;
        return step_middle + (step_last - step_middle) * (word - middle_word) / (WORDS - 1 - middle_word);
    endfunction

    function automatic real step();
        return $isunknown(trim) ? step_at(0) : step_at(int'(trim));
    endfunction

    function automatic real fast_position();
        return slow_position - step();
    endfunction

    // MODES
    typedef enum logic [2:0] {NORMAL, ZERO, LEAD, SLOW_PERIOD, FAST_PERIOD} mode_t;

    function automatic mode_t mode_of(input logic [2:0] bits);
        if (bits[2] && bits[0])
            return FAST_PERIOD;
        if (bits[2])
            return SLOW_PERIOD;
        if (bits[0] && bits[1])
            return LEAD;
        if (bits[0])
            return ZERO;
        return NORMAL;
    endfunction

    // RING STATE
    // Positions count inverter delays from power-up and are real, because a free-running window
    // stops a ring part of the way through a delay. The pending edge sits at the node whose level
    // still equals its input's, and position 0 is just after node 0 rose. Held is the slow ring's
    // lead over the fast one in steps, the lead plus the residue after a catch.
    real    slow, fast;
    longint laps;           // rising edges of q0 of the counted ring
    real    held;
    logic   lead_held;      // the rings hold a lead, so a catch on the first fast edge is flagged
    mode_t  mode;           // taken at REF's rising edge

    function automatic logic [14:0] levels_at(input real delays);
        int pending, node;
        logic rising, level;
        logic [14:0] result;
        pending = ($rtoi($floor(delays)) % RING + 1) % RING;
        node = pending % STAGES;
        rising = (pending < STAGES) ? (node % 2 == 0) : (node % 2 == 1);
        level = ~rising;
        for (int j = 0; j < STAGES; j++)
            result[(node + j) % STAGES] = level ^ j[0];
        return result;
    endfunction

    function automatic longint whole_laps(input real delays);
        return longint'($floor(delays / RING));
    endfunction

    task automatic move_slow(input real delays);
        if (mode != FAST_PERIOD)
            laps = laps + whole_laps(slow + delays) - whole_laps(slow);
        slow = slow + delays;
    endtask

    task automatic move_fast(input real delays);
        if (mode == FAST_PERIOD)
            laps = laps + whole_laps(fast + delays) - whole_laps(fast);
        fast = fast + delays;
    endtask

    task automatic show(input real delay);
        logic [14:0] slow_levels, fast_levels;
        slow_levels = levels_at(slow);
        fast_levels = levels_at(fast);
        ph_s <= #(delay) {slow_levels[14:1], (mode == FAST_PERIOD) ? fast_levels[0] : slow_levels[0]};
        ph_f <= #(delay) fast_levels;
        count <= #(delay) 3'(laps % LAPS);
    endtask

    initial begin
        slow = RING - 1;
        fast = RING - 1;
        laps = 0;
        held = 0.0;
        lead_held = 1'b0;
        mode = NORMAL;
        ph_s = levels_at(slow);
        ph_f = ph_s;
        count = '0;
        sign = 1'b0;
        sat = 1'b0;
    end

    // CONVERSION
    real    ref_time, lead_time, window_start;
    logic   armed, started, ref_first;
    int     conversions, flagged_count;

    initial begin
        armed = 1'b0;
        started = 1'b0;
        ref_first = 1'b0;
        conversions = 0;
        flagged_count = 0;
    end

    // After a catch the fast ring trails by the held lead, taken from steps to its own delays.
    task automatic conclude(input int steps, input real end_time, input logic flagged);
        real delay;
        delay = (end_time > $realtime) ? end_time - $realtime : 0.0;
        move_slow(2.0 * steps);
        fast = slow - $rtoi(2.0 * held * step() / fast_position() + 0.5);
        armed = 1'b0;
        lead_held = 1'b1;
        conversions = conversions + 1;
        flagged_count = flagged_count + flagged;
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
        steps = $rtoi($floor((end_time - lead_time) / slow_position));
        fast_run = (lag_time < end_time) ? end_time - lag_time : 0.0;
        held = held + (steps * fast_position() - fast_run) / step();
        if (held < 0.0)
            held = 0.0;
        conclude(steps, end_time, 1'b1);
    endtask

    // The samplers see the slow ring's lead only modulo the ring and only within half a period,
    // so an input of whole ring periods catches as if it were small. The wrap flag marks it.
    task automatic catch_up(input real lag_time);
        real gap, ring, lead_ps, wrapped, end_time;
        int whole, steps;
        logic first_edge, wrap;

        gap = lag_time - lead_time;
        ring = STAGES * slow_position;
        lead_ps = gap + held * step();
        whole = $rtoi($floor(lead_ps / ring));
        wrapped = lead_ps - whole * ring;
        steps = (wrapped > ring / 2.0) ? 0 : $rtoi($floor(wrapped / step()));
        end_time = lag_time + steps * fast_position();
        if (end_time > ref_time + stop) begin
            time_out(lag_time);
            return;
        end

        first_edge = (steps < 1) && lead_held;
        wrap = gap > ring / 2.0;
        held = lead + wrapped / step() - steps;
        if (steps < 1)
            end_time = lag_time;
        conclude(steps + STAGES * whole, end_time, first_edge || wrap);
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

    // INPUT MUX
    // Zero-input mode sends REF down the CKV path as well, skew included. Lead mode matches the
    // skew and lets REF win, so the catch shows the held lead alone.
    logic ckv_inside, ref_inside;

    initial begin
        ckv_inside = 1'b0;
        ref_inside = 1'b0;
    end

    always @(ckv)
        ckv_inside <= #(skew) ckv;

    always @(ref_clk)
        ref_inside <= #(skew) ref_clk;

    always @(posedge ref_clk) begin
        ref_time = $realtime;
        window_start = $realtime;
        mode = mode_of(cal);
        case (mode)
            NORMAL, ZERO: arrive(1'b1);
            LEAD: begin
                arrive(1'b1);
                arrive(1'b0);
            end
            default: ;
        endcase
    end

    always @(posedge ckv_inside)
        if (mode == NORMAL)
            arrive(1'b0);

    always @(posedge ref_inside)
        if (mode == ZERO)
            arrive(1'b0);

    // A conversion still open at the stop timer ends flagged.
    always @(posedge ref_clk) begin
        #(stop);
        if (armed && started && (mode == NORMAL || mode == ZERO || mode == LEAD))
            time_out($realtime);
    end

    // RING-PERIOD MODES
    // The counted ring runs while REF is high and holds where it stopped.
    always @(negedge ref_clk)
        if (mode == SLOW_PERIOD || mode == FAST_PERIOD) begin
            if (mode == SLOW_PERIOD)
                move_slow(2.0 * ($realtime - window_start) / slow_position);
            else
                move_fast(2.0 * ($realtime - window_start) / fast_position());
            armed = 1'b0;
            show(read_delay);
            sign <= #(read_delay) 1'b1;
            sat <= #(read_delay) 1'b0;
        end

    // RESET PULSE
    // It follows REF's fall by a timer stage, after the logic has read the outputs and set
    // realign, and it clears the arbiter for the next conversion.
    always @(negedge ref_clk) begin
        #(RESET_DELAY);
        if (realign === 1'b1) begin
            slow = RING * $floor(slow / RING) + RING - 1;
            fast = RING * $floor(fast / RING) + RING - 1;
            held = 0.0;
            lead_held = 1'b0;
            show(0.0);
        end
        armed = 1'b1;
        started = 1'b0;
    end

endmodule
