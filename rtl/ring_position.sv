// Position of a held ring in steps from its node levels and lap count, read as the decode reads it.
`timescale 1ps/1ps

module ring_position (
    input  logic [14:0] level,      // node 0 first
    input  logic [2:0]  laps,
    output logic [6:0]  steps
);

    localparam int STAGES = 15;

    // The edge sits at the one node whose level still equals its input's, and the position counts
    // inverter delays from just after node 0 rises.
    function automatic logic [6:0] steps_of(input logic [14:0] levels, input logic [2:0] count);
        int edge_node;
        int delays;
        logic rising;
        edge_node = 0;
        for (int i = STAGES - 1; i >= 0; i--)
            if (levels[i] == levels[(i + STAGES - 1) % STAGES])
                edge_node = i;
        rising = ~levels[edge_node];
        delays = (rising == ~edge_node[0]) ? edge_node : edge_node + STAGES;
        delays = (delays + 2 * STAGES - 1) % (2 * STAGES);
        return 7'(count * STAGES + delays / 2);
    endfunction

    assign steps = steps_of(level, laps);

endmodule
