// Gray count of ckd4 edges, synchronized into the reference domain and extended to 16 bits.
`timescale 1ps/1ps

module gray_counter (
    input  logic        clk,        // inverted reference
    input  logic        rst_n,
    input  logic        ckd4,
    output logic [15:0] edges       // ckd4 edges counted up to the previous clk edge
);

    function automatic logic [5:0] to_binary(input logic [5:0] code);
        logic [5:0] binary;
        binary[5] = code[5];
        for (int i = 4; i >= 0; i--)
            binary[i] = binary[i + 1] ^ code[i];
        return binary;
    endfunction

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

    // COUNTER
    // ckd4 reaches about 3.5 GHz at ff, so the binary count is kept beside its Gray copy and the
    // path is one increment and one XOR. Only one Gray bit changes an edge, so a sample taken during
    // a change reads the old or the new count.
    logic [5:0] binary, binary_next, gray;

    assign binary_next = binary + 6'd1;

    always_ff @(posedge ckd4 or negedge ckd4_rst_n) begin
        if (!ckd4_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // SYNCHRONIZER AND EXTENSION
    logic [5:0]  first, second, value, last;
    logic [15:0] extended;

    assign value = to_binary(second);
    assign edges = extended + 16'(6'(value - last));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
            last <= '0;
            extended <= '0;
        end else begin
            first <= gray;
            second <= first;
            last <= value;
            extended <= edges;
        end
    end

endmodule
