// One line a reference cycle of the loop state, written where the decode registers the code.
`timescale 1ps/1fs

module record (
    input logic               ref_clk,
    input logic signed [9:0]  code,
    input logic signed [16:0] error,
    input logic [10:0]        fine_word,
    input logic               saturated,
    input logic               valid,
    input logic               lock
);

    int file;

    // A file name in the plusarg would be read by ngspice as a parameter, so the name is fixed.
    initial begin
        file = 0;
        if ($test$plusargs("record")) begin
            file = $fopen("cycles.txt", "w");
            $fdisplay(file, "time_ps code error_32 fine_32 saturated valid lock");
        end
    end

    // The logic registers on the falling edge of REF, so the line is written just after it.
    always @(negedge ref_clk)
        if (file != 0) begin
            #1;
            $fdisplay(file, "%0.3f %0d %0d %0d %0d %0d %0d", $realtime, code, error, fine_word, saturated, valid, lock);
            $fflush(file);
        end

endmodule
