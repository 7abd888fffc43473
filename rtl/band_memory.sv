// Band found for each ratio, and the bracket from which a later search starts.
`timescale 1ps/1ps

module band_memory (
    input  logic              clk,          // inverted reference
    input  logic              rst_n,
    input  logic              store,
    input  logic [4:0]        ratio,        // even, 14 to 28
    input  logic [4:0]        band,
    output logic signed [6:0] lo_start,     // -1 and 32 when nothing bounds the search
    output logic signed [6:0] hi_start
);

    localparam int RATIOS = 8;

    logic [4:0]        stored [RATIOS];
    logic [RATIOS-1:0] known;
    logic [2:0]        index;

    assign index = 3'((ratio - 5'd14) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            known <= '0;
            for (int i = 0; i < RATIOS; i++)
                stored[i] <= '0;
        end else if (store) begin
            known[index] <= 1'b1;
            stored[index] <= band;
        end
    end

    // START BRACKET
    // A band stored for this ratio starts the search one band either side of it. Otherwise the
    // nearest stored ratios above and below bound it, since a higher ratio needs a faster band.
    always_comb begin
        lo_start = -7'sd1;
        hi_start = 7'sd32;
        if (known[index]) begin
            lo_start = $signed({2'b00, stored[index]}) - 7'sd1;
            hi_start = $signed({2'b00, stored[index]}) + 7'sd1;
        end else begin
            for (int i = RATIOS - 1; i >= 0; i--)
                if (known[i] && i > int'(index))
                    lo_start = $signed({2'b00, stored[i]});
            for (int i = 0; i < RATIOS; i++)
                if (known[i] && i < int'(index))
                    hi_start = $signed({2'b00, stored[i]});
            if (lo_start >= hi_start) begin
                lo_start = -7'sd1;
                hi_start = 7'sd32;
            end
        end
    end

endmodule
