// Rasvel loop logic: the PI loop with its sequencer, calibrations and registers.
`timescale 1ps/1ps

module rasvel_ctrl (
    input  logic        clk,            // inverted REF
    input  logic        rst_n,          // asynchronous, active low
    input  logic        ckd4,           // DCO divided by 4
    input  logic [14:0] ph_s,           // slow ring, ph_s[0] is q0
    input  logic [14:0] ph_f,           // fast ring
    input  logic [2:0]  count,
    input  logic        sign,
    input  logic        sat,
    input  logic        reg_write,      // sampled on clk
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,      // combinational from reg_addr
    output logic [4:0]  band,
    output logic [62:0] fine,           // thermometer
    output logic        frac,
    output logic [3:0]  mod,            // divn modulus, ratio/2
    output logic [4:0]  trim,
    output logic [2:0]  cal,
    output logic        realign,
    output logic        div_restart,    // one REF cycle high: the divider restarts from the next REF edge
    output logic        lock
);

    localparam logic [2:0]  NORMAL = 3'b000;        // cal[2:0]
    localparam logic [2:0]  ZERO_INPUT = 3'b001;
    localparam logic [2:0]  LEAD_MODE = 3'b011;
    localparam logic [2:0]  SLOW_PERIOD = 3'b100;
    localparam logic [2:0]  FAST_PERIOD = 3'b101;
    localparam logic [10:0] FINE_MIDDLE = 11'd1024;
    localparam logic [10:0] FINE_RAIL = 11'd2047;
    localparam logic signed [9:0] SATURATED_CODE = 10'sd40;    // 120 ps

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // DECLARATIONS
    logic [4:0]         ratio, band_value, seq_band, ratio_cal, trim_word;
    logic [4:0]         search_band, frequency_band, band_select;
    logic               enable, start, retune, band_override, band_write, fine_override;
    logic [10:0]        fine_value, seq_fine, search_fine, gain_fine, frequency_fine, fine_select;
    logic [10:0]        fine_word, loop_fine, fine_next;
    logic [3:0]         state_code, lead;
    logic signed [14:0] offset;
    logic [11:0]        gain;
    logic [9:0]         kp, ki, kp_used, ki_used;
    logic [21:0]        reciprocal;
    logic               cal_fail, lost, lost_event;
    logic               trim_run, lead_run, offset_run, search_run, gain_run, frequency_run, scale_start;
    logic               trim_done, trim_fail, trim_fast, lead_done, lead_fail, offset_done, offset_fail;
    logic signed [15:0] lead_sum, offset_sum;
    logic               search_done, search_fail, search_active;
    logic signed [10:0] search_deviation, seed_deviation;
    logic               gain_done, gain_fail, gain_active, scale_ready;
    logic signed [13:0] gain_target;
    logic               frequency_done, frequency_search, frequency_active, seeded;
    logic signed [1:0]  band_step;
    logic               loop_run, wide_gear, lock_hold, restart, store;
    logic signed [6:0]  lo_start, hi_start;
    logic [15:0]        edges;
    logic signed [9:0]  code, loop_code;
    logic               decoded_valid, decoded_saturated, code_valid, code_saturated;
    logic signed [16:0] error;
    logic [2:0]         cal_request;
    logic               forced, forced_last, forced_before;

    // REGISTER BLOCK
    registers u_registers (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .write         (reg_write),
        .address       (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .lock          (lock),
        .lost          (lost_event),
        .cal_fail      (cal_fail),
        .state         (state_code),
        .band_in_use   (band),
        .fine_in_use   (fine_word),
        .trim          (trim),
        .lead          (lead),
        .offset        (offset),
        .gain          (gain),
        .kp            (kp),
        .ki            (ki),
        .ratio         (ratio),
        .enable        (enable),
        .start         (start),
        .retune        (retune),
        .band_override (band_override),
        .band_value    (band_value),
        .band_write    (band_write),
        .fine_override (fine_override),
        .fine_value    (fine_value)
    );

    // SEQUENCER
    sequencer u_sequencer (
        .clk              (clk),
        .rst_n            (rst_sync_n),
        .enable           (enable),
        .ratio            (ratio),
        .start            (start),
        .retune           (retune),
        .band_write       (band_write),
        .fine_override    (fine_override),
        .trim_done        (trim_done),
        .trim_fail        (trim_fail),
        .lead_done        (lead_done),
        .lead_fail        (lead_fail),
        .lead_sum         (lead_sum),
        .offset_done      (offset_done),
        .offset_fail      (offset_fail),
        .offset_sum       (offset_sum),
        .search_done      (search_done),
        .search_fail      (search_fail),
        .search_band      (search_band),
        .search_fine      (search_fine),
        .search_deviation (search_deviation),
        .gain_done        (gain_done),
        .gain_fail        (gain_fail),
        .gain_target      (gain_target),
        .scale_ready      (scale_ready),
        .frequency_done   (frequency_done),
        .frequency_search (frequency_search),
        .frequency_band   (frequency_band),
        .frequency_fine   (frequency_fine),
        .lock             (lock),
        .lost             (lost),
        .loop_fine        (loop_fine),
        .code_valid       (code_valid),
        .saturated        (code_saturated),
        .error            (error),
        .state_code       (state_code),
        .trim_run         (trim_run),
        .lead_run         (lead_run),
        .offset_run       (offset_run),
        .search_run       (search_run),
        .gain_run         (gain_run),
        .frequency_run    (frequency_run),
        .scale_start      (scale_start),
        .seeded           (seeded),
        .seed_deviation   (seed_deviation),
        .band_step        (band_step),
        .band             (seq_band),
        .fine             (seq_fine),
        .lead             (lead),
        .offset           (offset),
        .ratio_cal        (ratio_cal),
        .loop_run         (loop_run),
        .wide_gear        (wide_gear),
        .lock_hold        (lock_hold),
        .restart          (restart),
        .store            (store),
        .cal_fail         (cal_fail)
    );

    // TDC MODE
    // Every change of mode or trim word realigns the rings, and the code converted across it and the
    // next one are dropped. cal, trim and realign reach the TDC one edge after the request.
    always_comb begin
        if (trim_run)
            cal_request = trim_fast ? FAST_PERIOD : SLOW_PERIOD;
        else if (lead_run)
            cal_request = LEAD_MODE;
        else if (offset_run)
            cal_request = ZERO_INPUT;
        else
            cal_request = NORMAL;
    end

    assign forced = (cal_request != cal) || (trim_word != trim) || restart;

    // TDC DECODE
    tdc_decode u_decode (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .ph_s      (ph_s),
        .count     (count),
        .sign      (sign),
        .sat       (sat),
        .lead      (lead_run ? 4'd0 : lead),
        .code      (code),
        .saturated (decoded_saturated),
        .valid     (decoded_valid),
        .realign   ()
    );

    assign code_valid = decoded_valid && !forced_last && !forced_before;
    assign code_saturated = decoded_saturated && !forced_last && !forced_before;

    // A saturated code reaches the loop filter at the edge of the TDC's range rather than at full
    // scale. Full scale kicks the fine word by about 50 LSB through kp, which after a divider restart
    // puts it on a rail and forces a band step that nothing needed.
    assign loop_code = !decoded_saturated ? code : code[9] ? -SATURATED_CODE : SATURATED_CODE;

    // STEP TRIM
    // In ring-period modes the counted ring runs through REF's high window and stops as REF falls,
    // where clk samples, so the held levels are taken at REF's rise instead, before the next window.
    logic [14:0] held_level;
    logic [2:0]  held_laps;
    logic [6:0]  held_position;

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            held_level <= '0;
            held_laps <= '0;
        end else begin
            held_level <= cal[0] ? {ph_f[14:1], ph_s[0]} : ph_s;
            held_laps <= count;
        end
    end

    ring_position u_position (
        .level (held_level),
        .laps  (held_laps),
        .steps (held_position)
    );

    trim_search u_trim (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .run      (trim_run),
        .position (held_position),
        .fast     (trim_fast),
        .word     (trim_word),
        .done     (trim_done),
        .fail     (trim_fail)
    );

    // HELD LEAD AND OFFSET
    code_mean u_lead (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .run       (lead_run),
        .lead_mode (1'b1),
        .code      (code),
        .valid     (code_valid),
        .saturated (code_saturated),
        .sum       (lead_sum),
        .done      (lead_done),
        .fail      (lead_fail)
    );

    code_mean u_offset (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .run       (offset_run),
        .lead_mode (1'b0),
        .code      (code),
        .valid     (code_valid),
        .saturated (code_saturated),
        .sum       (offset_sum),
        .done      (offset_done),
        .fail      (offset_fail)
    );

    // CKD4 COUNT
    gray_counter u_gray (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .ckd4  (ckd4),
        .edges (edges)
    );

    // BAND SEARCH
    band_memory u_memory (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .store    (store),
        .ratio    (ratio),
        .band     (seq_band),
        .lo_start (lo_start),
        .hi_start (hi_start)
    );

    band_search u_search (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .run           (search_run),
        .ratio         (ratio),
        .edges         (edges),
        .lo_start      (lo_start),
        .hi_start      (hi_start),
        .override      (band_override),
        .override_band (band_value),
        .band_now      (band),
        .active        (search_active),
        .band          (search_band),
        .fine          (search_fine),
        .deviation     (search_deviation),
        .done          (search_done),
        .fail          (search_fail)
    );

    // FINE GAIN AND GAIN SCALING
    fine_gain u_gain (
        .clk    (clk),
        .rst_n  (rst_sync_n),
        .run    (gain_run),
        .ratio  (ratio),
        .edges  (edges),
        .active (gain_active),
        .fine   (gain_fine),
        .gain   (gain),
        .target (gain_target),
        .done   (gain_done),
        .fail   (gain_fail)
    );

    gain_scale u_scale (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .start      (scale_start),
        .gain       (gain),
        .ratio_cal  (ratio_cal),
        .ratio      (ratio),
        .reciprocal (reciprocal),
        .kp         (kp),
        .ki         (ki),
        .ready      (scale_ready)
    );

    // FREQUENCY ACQUISITION
    frequency_lock u_frequency (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .run            (frequency_run),
        .ratio          (ratio),
        .edges          (edges),
        .reciprocal     (reciprocal),
        .band_start     (seq_band),
        .fine_start     (seq_fine),
        .seeded         (seeded),
        .seed_deviation (seed_deviation),
        .band_step      (band_step),
        .band_fixed     (band_override),
        .active         (frequency_active),
        .band           (frequency_band),
        .fine           (frequency_fine),
        .done           (frequency_done),
        .search         (frequency_search)
    );

    // WORDS FOR THE DCO
    // Outside the loop the block that is measuring owns the words, and the loop filter passes them on.
    always_comb begin
        band_select = seq_band;
        fine_select = seq_fine;
        if (search_active) begin
            band_select = search_band;
            fine_select = search_fine;
        end else if (gain_active) begin
            fine_select = gain_fine;
        end else if (frequency_active) begin
            band_select = frequency_band;
            fine_select = frequency_fine;
        end
        if (band_override)
            band_select = band_value;
        if (fine_override)
            fine_select = fine_value;
    end

    // LOOP FILTER
    // The wide gear doubles the bandwidth for acquisition: twice kp, four times ki.
    assign kp_used = !wide_gear ? kp : (kp > 10'd511) ? 10'd1023 : {kp[8:0], 1'b0};
    assign ki_used = !wide_gear ? ki : (ki > 10'd255) ? 10'd1023 : {ki[7:0], 2'b00};

    loop_filter u_filter (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .run         (loop_run && !fine_override),
        .code        (loop_code),
        .valid       (code_valid),
        .offset      (offset),
        .kp          (kp_used),
        .ki          (ki_used),
        .band_preset (band_select),
        .fine_preset (fine_select),
        .error       (error),
        .band        (),
        .fine_word   (loop_fine),
        .fine_next   (fine_next)
    );

    // LOCK
    lock_detect u_lock (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .run       (loop_run),
        .error     (error),
        .valid     (code_valid),
        .saturated (code_saturated),
        .fine_rail (loop_fine == '0 || loop_fine == FINE_RAIL),
        .clear     (!lock_hold),
        .lock      (lock),
        .lost      (lost)
    );

    assign lost_event = lost && lock && loop_run;

    // MODULATOR
    dsm u_dsm (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fraction (fine_next[4:0]),
        .ckd4     (ckd4),
        .frac     (frac)
    );

    // OUTPUT REGISTERS
    // Every word leaves from a flop on clk, so it changes once, 2 ns from any REF rise. The fine
    // thermometer is registered from the loop filter's next word, which keeps the word on the edge
    // after the code. The band only changes while the loop is open.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            band <= 5'd16;
            fine_word <= FINE_MIDDLE;
            fine <= {31'd0, 32'hFFFF_FFFF};
            mod <= 4'd12;
            trim <= 5'd16;
            cal <= NORMAL;
            realign <= 1'b1;
            div_restart <= 1'b0;
            forced_last <= 1'b0;
            forced_before <= 1'b0;
        end else begin
            band <= band_select;
            fine_word <= fine_next;
            for (int i = 0; i < 63; i++)
                fine[i] <= (fine_next[10:5] > 6'(i));
            mod <= ratio[4:1];
            trim <= trim_word;
            cal <= cal_request;
            realign <= forced || (sat && !cal[2]);
            div_restart <= restart;
            forced_last <= forced;
            forced_before <= forced_last;
        end
    end

endmodule
