// Register block: CTRL, STATUS, BAND, FINE, TDC and GAIN.
`timescale 1ps/1ps

module registers (
    input  logic               clk,             // inverted reference
    input  logic               rst_n,
    input  logic               write,
    input  logic [2:0]         address,
    input  logic [31:0]        wdata,
    output logic [31:0]        rdata,

    // STATUS AND READ-ONLY FIELDS
    input  logic               lock,
    input  logic               lost,            // lock lost this cycle
    input  logic               cal_fail,
    input  logic [3:0]         state,
    input  logic [4:0]         band_in_use,
    input  logic [10:0]        fine_in_use,
    input  logic [4:0]         trim,
    input  logic [3:0]         lead,
    input  logic signed [14:0] offset,
    input  logic [11:0]        gain,
    input  logic [9:0]         kp,
    input  logic [9:0]         ki,

    // CONTROLS
    output logic [4:0]         ratio,
    output logic               enable,
    output logic               start,           // accepted CTRL write with enable set, this cycle
    output logic               retune,          // accepted CTRL write that changes the ratio or parks, this cycle
    output logic               band_override,
    output logic [4:0]         band_value,
    output logic               band_write,      // BAND write that changes the band to be used, this cycle
    output logic               fine_override,
    output logic [10:0]        fine_value
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] FINE = 3'd3;
    localparam logic [2:0] TDC = 3'd4;
    localparam logic [2:0] GAIN = 3'd5;

    logic [4:0] new_ratio;
    logic       ratio_valid, ctrl_accept, ctrl_refuse;
    logic       loss_of_lock, bad_write;

    // A ratio that is not even and within 14 to 28 refuses the whole write.
    assign new_ratio = wdata[4:0];
    assign ratio_valid = !new_ratio[0] && new_ratio >= 5'd14 && new_ratio <= 5'd28;
    assign ctrl_accept = write && address == CTRL && ratio_valid;
    assign ctrl_refuse = write && address == CTRL && !ratio_valid;
    assign start = ctrl_accept && wdata[8];
    assign retune = ctrl_accept && (new_ratio != ratio || !wdata[8]);
    assign band_write = write && address == BAND
                     && (wdata[8] != band_override || (wdata[8] && wdata[4:0] != band_value));

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio <= 5'd24;
            enable <= 1'b0;
            loss_of_lock <= 1'b0;
            bad_write <= 1'b0;
            band_override <= 1'b0;
            band_value <= '0;
            fine_override <= 1'b0;
            fine_value <= '0;
        end else begin
            if (ctrl_accept) begin
                ratio <= new_ratio;
                enable <= wdata[8];
                loss_of_lock <= 1'b0;
                bad_write <= 1'b0;
            end else begin
                if (ctrl_refuse)
                    bad_write <= 1'b1;
                if (lost)
                    loss_of_lock <= 1'b1;
            end
            if (write && address == BAND) begin
                band_override <= wdata[8];
                band_value <= wdata[4:0];
            end
            if (write && address == FINE) begin
                fine_override <= wdata[16];
                fine_value <= wdata[10:0];
            end
        end
    end

    // READS
    always_comb begin
        case (address)
            CTRL:    rdata = {23'd0, enable, 3'd0, ratio};
            STATUS:  rdata = {24'd0, state, bad_write, cal_fail, loss_of_lock, lock};
            BAND:    rdata = {23'd0, band_override, 3'd0, band_in_use};
            FINE:    rdata = {15'd0, fine_override, 5'd0, fine_in_use};
            TDC:     rdata = {1'b0, offset, 4'd0, lead, 3'd0, trim};
            GAIN:    rdata = {ki, kp, gain};
            default: rdata = '0;
        endcase
    end

endmodule
