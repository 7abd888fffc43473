// Vernier TDC decode: slow-ring count and phase to a signed code in vernier steps.
`timescale 1ps/1ps

module tdc_decode #(
    parameter int HEAD_START = 6            // slow-ring head start after arbitration, in steps
) (
    input  logic              clk,          // inverted reference, rises at REF's falling edge
    input  logic              rst_n,
    input  logic [14:0]       ph,           // slow ring node levels, held between conversions
    input  logic [5:0]        count,        // rising edges of ph0, modulo 8 (count[5:3] are low)
    input  logic              sign,         // 1 when REF led
    input  logic              sat,          // conversion ended by the stop timer
    output logic signed [9:0] code,
    output logic              saturated
);

    localparam int STAGES = 15;
    localparam int LAPS = 8;
    localparam int WRAP = LAPS * STAGES;    // total steps held by count and phase

    // RING POSITION
    // The edge sits at the one node whose level still equals its input's. Position q counts inverter
    // delays from just after ph0 rises, so q = 0 when the counter has just advanced.
    function automatic logic [9:0] steps_of(input logic [14:0] level, input logic [2:0] laps);
        int edge_node;
        int delays;
        logic rising;
        edge_node = 0;
        for (int i = STAGES - 1; i >= 0; i--)
            if (level[i] == level[(i + STAGES - 1) % STAGES])
                edge_node = i;
        rising = ~level[edge_node];
        delays = (rising == ~edge_node[0]) ? edge_node : edge_node + STAGES;
        delays = (delays + 2 * STAGES - 1) % (2 * STAGES);
        return 10'(laps * STAGES + delays / 2);
    endfunction

    // CHANGE SINCE LAST CONVERSION
    logic [9:0] total, last_total;
    logic [9:0] advance;
    logic signed [10:0] magnitude;
    logic primed;

    assign total = steps_of(ph, count[2:0]);
    assign advance = (total >= last_total) ? total - last_total : total + 10'(WRAP) - last_total;
    assign magnitude = $signed({1'b0, advance}) - 11'(HEAD_START);

    // OUTPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_total <= '0;
            primed <= 1'b0;
            code <= '0;
            saturated <= 1'b0;
        end else begin
            last_total <= total;
            primed <= 1'b1;
            saturated <= sat & primed;
            if (!primed)
                code <= '0;
            else if (sat)
                code <= sign ? 10'sd511 : -10'sd512;
            else if (magnitude > 11'sd511)
                code <= sign ? 10'sd511 : -10'sd511;
            else
                code <= sign ? 10'(magnitude) : 10'(-magnitude);
        end
    end

endmodule
