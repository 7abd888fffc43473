// First-order delta-sigma modulator on the fractional fine bits, clocked by the DCO divided by 4.
`timescale 1ps/1ps

module dsm (
    input  logic       clk,         // inverted reference
    input  logic       rst_n,
    input  logic [4:0] fraction,    // the fraction that the next rising clk edge puts on the DCO
    input  logic       ckd4,
    output logic       frac
);

    // REFERENCE SIDE
    // The next word is copied at REF's rise, so the synchronizer's two or three ckd4 cycles land the
    // fraction near the clk rise that loads the integer. A later copy lets the two parts disagree.
    logic [4:0] held;
    logic       toggle;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            toggle <= 1'b0;
        end else begin
            held <= fraction;
            toggle <= ~toggle;
        end
    end

    // CKD4 RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       ckd4_rst_n;

    always_ff @(posedge ckd4 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign ckd4_rst_n = reset_sync[1];

    // TOGGLE SYNCHRONIZER
    logic [2:0] toggle_sync;
    logic [4:0] word;

    always_ff @(posedge ckd4 or negedge ckd4_rst_n) begin
        if (!ckd4_rst_n) begin
            toggle_sync <= '0;
            word <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], toggle};
            if (toggle_sync[2] != toggle_sync[1])
                word <= held;
        end
    end

    // MODULATOR
    logic [4:0] accumulator;
    logic [5:0] sum;

    assign sum = {1'b0, accumulator} + {1'b0, word};

    always_ff @(posedge ckd4 or negedge ckd4_rst_n) begin
        if (!ckd4_rst_n) begin
            accumulator <= '0;
            frac <= 1'b0;
        end else begin
            accumulator <= sum[4:0];
            frac <= sum[5];
        end
    end

endmodule
