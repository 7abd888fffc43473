// Restoring divider, one quotient bit a cycle.
`timescale 1ps/1ps

module divider #(
    parameter int WIDTH = 36
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,         // one cycle, operands held until done
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic [WIDTH-1:0] quotient,      // all ones for a zero denominator
    output logic             done           // high from the end of a division to the next start
);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH:0]   trial;
    logic [6:0]       bits_left;
    logic             busy;

    assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, denominator};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient <= '0;
            bits_left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            remainder <= '0;
            quotient <= numerator;
            bits_left <= 7'(WIDTH);
            busy <= 1'b1;
            done <= 1'b0;
        end else if (busy) begin
            if (trial[WIDTH]) begin
                remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                quotient <= {quotient[WIDTH-2:0], 1'b0};
            end else begin
                remainder <= trial[WIDTH-1:0];
                quotient <= {quotient[WIDTH-2:0], 1'b1};
            end
            bits_left <= bits_left - 7'd1;
            if (bits_left == 7'd1) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
