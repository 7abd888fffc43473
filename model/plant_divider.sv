// Dividers of the logic bench: div2, the loadable divn, the retime flop and the second div2.
`timescale 1ps/1fs

module plant_divider (
    input  logic       dco,
    input  logic       ref_clk,
    input  logic [3:0] mod,         // divn modulus, taken at each reload
    input  logic       restart,     // from the logic, sampled at REF's rising edge
    output logic       ckv,
    output logic       ckd4
);

    real clock_to_q;                // DCO edge to CKV
    real ckd4_delay;                // DCO edge to ckd4
    real restart_delay;             // REF edge to the DCO edge that restarts the divider

    initial begin
        if (!$value$plusargs("retime_delay=%f", clock_to_q)) clock_to_q = 20.0;
        if (!$value$plusargs("ckd4_delay=%f", ckd4_delay)) ckd4_delay = 30.0;
        if (!$value$plusargs("restart_delay=%f", restart_delay)) restart_delay = 0.0;
    end

    // RESTART REQUEST
    // The first DCO edge at least restart_delay after the REF edge gives CKV its next rising
    // edge, and the divider counts a whole modulus from there.
    logic restart_pending;
    real  restart_time;
    int   restarts;

    initial begin
        restart_pending = 1'b0;
        restarts = 0;
    end

    always @(posedge ref_clk)
        if (restart === 1'b1) begin
            restart_pending = 1'b1;
            restart_time = $realtime + restart_delay;
        end

    // DIVIDER CHAIN
    // Retime samples div_out before div2 and divn move on the same edge. div_out is high for
    // one ckd2 period after the reload, so CKV rises one DCO period after the terminal count.
    logic ckd2, ckd4_state, div_out, ckv_state;
    int   counter;

    initial begin
        ckv_state = 1'b0;
        ckd2 = 1'b0;
        ckd4_state = 1'b0;
        div_out = 1'b0;
        counter = 12;
        ckv = 1'b0;
        ckd4 = 1'b0;
    end

    // Only a change is scheduled, which saves an event on most DCO edges.
    task automatic retime(input logic level);
        if (level !== ckv_state) begin
            ckv_state = level;
            ckv <= #(clock_to_q) level;
        end
    endtask

    always @(posedge dco) begin
        if (restart_pending && $realtime >= restart_time) begin
            restart_pending = 1'b0;
            restarts = restarts + 1;
            retime(1'b1);
            ckd2 = 1'b0;
            div_out = 1'b0;
            counter = $isunknown(mod) ? 0 : int'(mod);
        end else begin
            retime(div_out);
            ckd2 = ~ckd2;
            if (ckd2) begin
                ckd4_state = ~ckd4_state;
                ckd4 <= #(ckd4_delay) ckd4_state;

                // terminal count and reload
                if ($isunknown(mod)) begin
                    div_out = 1'bx;
                end else if (counter <= 1) begin
                    counter = int'(mod);
                    div_out = 1'b1;
                end else begin
                    counter = counter - 1;
                    div_out = 1'b0;
                end
            end
        end
    end

endmodule
