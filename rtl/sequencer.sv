// Start-up and relock sequencer: TDC trims, band search, fine gain, frequency and phase acquisition, lock.
`timescale 1ps/1ps

module sequencer (
    input  logic               clk,             // inverted reference
    input  logic               rst_n,

    // REGISTERS
    input  logic               enable,
    input  logic [4:0]         ratio,
    input  logic               start,           // CTRL write with enable set, this cycle
    input  logic               retune,          // CTRL write that changes the ratio or parks, this cycle
    input  logic               band_write,      // BAND write that changes the band to be used, this cycle
    input  logic               fine_override,

    // CALIBRATION BLOCKS
    input  logic               trim_done,
    input  logic               trim_fail,
    input  logic               lead_done,
    input  logic               lead_fail,
    input  logic signed [15:0] lead_sum,
    input  logic               offset_done,
    input  logic               offset_fail,
    input  logic signed [15:0] offset_sum,
    input  logic               search_done,
    input  logic               search_fail,
    input  logic [4:0]         search_band,
    input  logic [10:0]        search_fine,
    input  logic signed [10:0] search_deviation,
    input  logic               gain_done,
    input  logic               gain_fail,
    input  logic signed [13:0] gain_target,
    input  logic               scale_ready,
    input  logic               frequency_done,
    input  logic               frequency_search,
    input  logic [4:0]         frequency_band,
    input  logic [10:0]        frequency_fine,

    // LOOP
    input  logic               lock,
    input  logic               lost,
    input  logic [10:0]        loop_fine,       // fine word the loop filter drives
    input  logic               code_valid,
    input  logic               saturated,
    input  logic signed [16:0] error,           // 1/32 LSB

    output logic [3:0]         state_code,
    output logic               trim_run,
    output logic               lead_run,
    output logic               offset_run,
    output logic               search_run,
    output logic               gain_run,
    output logic               frequency_run,
    output logic               scale_start,
    output logic               seeded,          // frequency acquisition starts from the search's count
    output logic signed [10:0] seed_deviation,
    output logic signed [1:0]  band_step,
    output logic [4:0]         band,            // words held between acquisitions
    output logic [10:0]        fine,
    output logic [3:0]         lead,
    output logic signed [14:0] offset,
    output logic [4:0]         ratio_cal,
    output logic               loop_run,
    output logic               wide_gear,
    output logic               lock_hold,       // low clears the lock detector
    output logic               restart,         // divider restart and ring realignment, one cycle
    output logic               store,           // the band in use is the one for this ratio
    output logic               cal_fail
);

    typedef enum logic [3:0] {
        PARKED = 4'd0,
        STEP_TRIM = 4'd1,
        LEAD = 4'd2,
        OFFSET = 4'd3,
        BAND_SEARCH = 4'd4,
        FINE_GAIN = 4'd5,
        FREQUENCY = 4'd6,
        RESTART = 4'd7,
        PHASE_WIDE = 4'd8,
        PHASE_NOMINAL = 4'd9,
        LOCKED = 4'd10,
        RETUNE = 4'd11,
        OPEN = 4'd12,
        FAILED = 4'd15
    } state_t;

    localparam logic [3:0]  NEAR_CODES = 4'd8;          // codes within 2 LSB before the gear shifts
    localparam logic [9:0]  WIDE_LIMIT = 10'd128;
    localparam logic [9:0]  NOMINAL_LIMIT = 10'd512;
    localparam logic [2:0]  ATTEMPTS = 3'd4;            // restarts without lock before a new search
    localparam logic [1:0]  SEARCHES = 2'd3;            // searches without lock before cal_fail
    localparam logic signed [16:0] NEAR = 17'sd64;      // 2 LSB
    localparam logic [10:0] FINE_RAIL = 11'd2047;

    state_t      state, next;
    logic        calibrated, tuning, target_reachable, rail_loss;
    logic [1:0]  restart_count, searches;
    logic [2:0]  attempts;
    logic [3:0]  near_count;
    logic [9:0]  phase_time;
    logic [10:0] last_good;
    logic signed [15:0] lead_rounded;

    assign tuning = (state == BAND_SEARCH) || (state == FINE_GAIN) || (state == FREQUENCY) || (state == RESTART)
                 || (state == PHASE_WIDE) || (state == PHASE_NOMINAL) || (state == LOCKED);
    assign target_reachable = (gain_target >= 0) && (gain_target <= 14'sd2047);
    assign rail_loss = (loop_fine == '0) || (loop_fine == FINE_RAIL);
    assign lead_rounded = (lead_sum + 16'sd8) >>> 4;

    // NEXT STATE
    always_comb begin
        next = state;
        case (state)
            PARKED:
                if (enable)
                    next = STEP_TRIM;

            STEP_TRIM:
                if (trim_done && trim_fail)
                    next = FAILED;
                else if (trim_done)
                    next = LEAD;

            LEAD:
                if (lead_done && (lead_fail || lead_rounded > 16'sd15))
                    next = FAILED;
                else if (lead_done)
                    next = OFFSET;

            OFFSET:
                if (offset_done && offset_fail)
                    next = FAILED;
                else if (offset_done)
                    next = BAND_SEARCH;

            BAND_SEARCH:
                if (search_done && search_fail)
                    next = FAILED;
                else if (search_done && calibrated)
                    next = FREQUENCY;
                else if (search_done)
                    next = FINE_GAIN;

            FINE_GAIN:
                if (gain_done && gain_fail)
                    next = FAILED;
                else if (gain_done && target_reachable)
                    next = RESTART;
                else if (gain_done)
                    next = FREQUENCY;

            FREQUENCY:
                if (frequency_done && attempts == ATTEMPTS)
                    next = BAND_SEARCH;
                else if (frequency_done)
                    next = RESTART;
                else if (frequency_search)
                    next = BAND_SEARCH;

            RESTART:
                if (restart_count == 2'd2)
                    next = PHASE_WIDE;

            PHASE_WIDE:
                if (lost)
                    next = FREQUENCY;
                else if (lock)
                    next = LOCKED;
                else if (near_count == NEAR_CODES || phase_time == WIDE_LIMIT)
                    next = PHASE_NOMINAL;

            PHASE_NOMINAL:
                if (lost || phase_time == NOMINAL_LIMIT)
                    next = FREQUENCY;
                else if (lock)
                    next = LOCKED;

            LOCKED:
                if (lost && rail_loss)
                    next = FREQUENCY;
                else if (lost)
                    next = RESTART;

            RETUNE:
                next = BAND_SEARCH;

            OPEN:
                if (!fine_override)
                    next = RETUNE;

            FAILED:
                if (start)
                    next = STEP_TRIM;

            default:
                next = PARKED;
        endcase

        // A search that keeps failing to lead to lock ends in cal_fail.
        if (next == BAND_SEARCH && state != RETUNE && state != OFFSET && searches == SEARCHES)
            next = FAILED;
        if (next == BAND_SEARCH && fine_override)
            next = OPEN;
        if (tuning && fine_override)
            next = OPEN;
        else if (tuning && (retune || band_write))
            next = RETUNE;
        if (!enable)
            next = PARKED;
    end

    // STATE AND HELD VALUES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= PARKED;
            calibrated <= 1'b0;
            cal_fail <= 1'b0;
            band <= 5'd16;
            fine <= 11'd1024;
            lead <= '0;
            offset <= '0;
            ratio_cal <= 5'd24;
            seeded <= 1'b0;
            seed_deviation <= '0;
            band_step <= '0;
            restart_count <= '0;
            restart <= 1'b0;
            scale_start <= 1'b0;
            store <= 1'b0;
            searches <= '0;
            attempts <= '0;
            near_count <= '0;
            phase_time <= '0;
            last_good <= 11'd1024;
        end else begin
            state <= next;
            restart <= 1'b0;
            scale_start <= 1'b0;
            store <= 1'b0;

            // START-UP
            if (next == STEP_TRIM && state != STEP_TRIM) begin
                cal_fail <= 1'b0;
                calibrated <= 1'b0;
                searches <= '0;
                attempts <= '0;
            end
            if (next == FAILED && state != FAILED)
                cal_fail <= 1'b1;
            if (state == LEAD && lead_done)
                lead <= 4'(lead_rounded);
            if (state == OFFSET && offset_done)
                offset <= 15'(offset_sum);

            // SEARCH AND FREQUENCY
            if (next == BAND_SEARCH && state != BAND_SEARCH && state != RETUNE && state != OFFSET)
                searches <= searches + 2'd1;
            if (state == RETUNE && calibrated)
                scale_start <= 1'b1;
            if (state == BAND_SEARCH && search_done && !search_fail) begin
                band <= search_band;
                fine <= search_fine;
                seeded <= 1'b1;
                seed_deviation <= search_deviation;
                band_step <= '0;
                attempts <= '0;
            end
            if (state == FINE_GAIN && gain_done && !gain_fail) begin
                calibrated <= 1'b1;
                ratio_cal <= ratio;
                scale_start <= 1'b1;
                seeded <= 1'b0;
                if (target_reachable)
                    fine <= 11'(gain_target);
                else
                    band_step <= (gain_target < 0) ? -2'sd1 : 2'sd1;
            end
            if (state == FREQUENCY && frequency_done) begin
                band <= frequency_band;
                fine <= frequency_fine;
                attempts <= attempts + 3'd1;
            end

            // LOSS AND RECOVERY
            // A fine word at a rail steps the band by one and re-centres it, anything else measures
            // the frequency again from the word acquired last.
            if ((state == PHASE_WIDE || state == PHASE_NOMINAL || state == LOCKED) && next == FREQUENCY) begin
                seeded <= 1'b0;
                band_step <= !(lost && rail_loss) ? 2'sd0 : (loop_fine == '0) ? -2'sd1 : 2'sd1;
            end
            if (state == LOCKED && next == RESTART)
                fine <= last_good;

            // PHASE ACQUISITION
            if (next == RESTART && state != RESTART)
                restart_count <= '0;
            if (state == RESTART) begin
                if (restart_count == '0 && scale_ready) begin
                    restart <= 1'b1;
                    restart_count <= 2'd1;
                end else if (restart_count != '0) begin
                    restart_count <= restart_count + 2'd1;
                end
            end
            if (next != state) begin
                near_count <= '0;
                phase_time <= '0;
            end else begin
                phase_time <= (phase_time == NOMINAL_LIMIT) ? phase_time : phase_time + 10'd1;
                if (code_valid)
                    near_count <= (error <= NEAR && error >= -NEAR)
                                ? ((near_count == NEAR_CODES) ? near_count : near_count + 4'd1) : '0;
            end

            // LOCK
            if (next == LOCKED && state != LOCKED) begin
                store <= 1'b1;
                searches <= '0;
                attempts <= '0;
                last_good <= loop_fine;
            end else if (state == LOCKED && code_valid && !saturated) begin
                last_good <= loop_fine;
            end
        end
    end

    // OUTPUTS
    assign state_code = state;
    assign trim_run = (state == STEP_TRIM);
    assign lead_run = (state == LEAD);
    assign offset_run = (state == OFFSET);
    assign search_run = (state == BAND_SEARCH);
    assign gain_run = (state == FINE_GAIN);
    assign frequency_run = (state == FREQUENCY) && scale_ready;
    assign loop_run = (state == PHASE_WIDE) || (state == PHASE_NOMINAL) || (state == LOCKED);
    assign wide_gear = (state == PHASE_WIDE);
    assign lock_hold = (next == PHASE_WIDE) || (next == PHASE_NOMINAL) || (next == LOCKED);

endmodule
