// Vernier TDC decode: slow-ring count and phase to a signed code in vernier steps.
`timescale 1ps/1ps

module tdc_decode (
    input  logic              clk,          // inverted reference, rises at REF's falling edge
    input  logic              rst_n,
    input  logic [14:0]       ph_s,         // slow ring nodes held between conversions, ph_s[0] is q0
    input  logic [2:0]        count,        // rising edges of q0, modulo 8
    input  logic              sign,         // 1 when REF led
    input  logic              sat,
    input  logic [3:0]        lead,         // held lead of the slow ring, in steps
    output logic signed [9:0] code,
    output logic              saturated,
    output logic              valid,
    output logic              realign
);

    localparam int STAGES = 15;
    localparam int LAPS = 8;
    localparam int WRAP = LAPS * STAGES;    // total steps held by count and phase

    // RING POSITION
    // The edge sits at the one node whose level still equals its input's. Position q counts inverter
    // delays from just after q0 rises, so q = 0 when the counter has just advanced.
    function automatic logic [6:0] steps_of(input logic [14:0] level, input logic [2:0] laps);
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
        return 7'(laps * STAGES + delays / 2);
    endfunction

    // CHANGE SINCE LAST CONVERSION
    logic [6:0]         total, last_total;
    logic [6:0]         advance;
    logic signed [10:0] magnitude;

    assign total = steps_of(ph_s, count);
    assign advance = (total >= last_total) ? total - last_total : total + 7'(WRAP) - last_total;
    assign magnitude = $signed({4'd0, advance}) - $signed({7'd0, lead});

    // OUTPUT REGISTER
    // A realignment puts both rings back on the start pattern without the held lead, so the next
    // position change is taken from a position the rings no longer hold and that code is dropped.
    // A saturated code depends only on the sign, so it stays valid and keeps the loop slewing
    // while the rings are realigned after every conversion. Reset realigns too.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_total <= '0;
            code <= '0;
            saturated <= 1'b0;
            valid <= 1'b0;
            realign <= 1'b1;
        end else begin
            last_total <= total;
            saturated <= sat;
            valid <= sat | ~realign;
            realign <= sat;
            if (sat)
                code <= sign ? 10'sd511 : -10'sd512;
            else
                code <= sign ? 10'(magnitude) : 10'(-magnitude);
        end
    end

endmodule
