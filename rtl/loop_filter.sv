// Proportional-integral loop filter from the TDC code to the DCO band and fine word.
`timescale 1ps/1ps

module loop_filter (
    input  logic               clk,            // inverted reference
    input  logic               rst_n,
    input  logic               run,            // presets loaded, the loop may act
    input  logic signed [9:0]  code,           // registered by tdc_decode on the same clock
    input  logic               valid,          // code may be used
    input  logic signed [14:0] offset,         // target code, 1/32 LSB
    input  logic [9:0]         kp,             // fine LSB per code LSB, 2^-10
    input  logic [9:0]         ki,             // fine LSB per code LSB per cycle, 2^-14
    input  logic [4:0]         band_preset,
    input  logic [10:0]        fine_preset,    // integer.5 fraction
    output logic signed [16:0] error,          // code minus target, 1/32 LSB
    output logic [4:0]         band,
    output logic [10:0]        fine_word,      // integer.5 fraction
    output logic [10:0]        fine_next       // fine_word after the coming edge, presets held
);

    // Integrator and word carry 19 fractional bits of a fine LSB.
    localparam int FRACTION = 19;
    localparam logic signed [31:0] WORD_MAX = (32'sd64 <<< FRACTION) - 32'sd1;

    logic signed [31:0] integral, integral_next, word_next;
    logic signed [31:0] proportional, increment;

    function automatic logic signed [31:0] clamp(input logic signed [31:0] value);
        if (value < 0)
            return '0;
        else if (value > WORD_MAX)
            return WORD_MAX;
        else
            return value;
    endfunction

    // PHASE ERROR
    assign error = 17'(code) * 17'sd32 - 17'(offset);

    // GAINS
    // A fine load slows the DCO, so a late CKV (positive code) lowers the word.
    assign proportional = 32'(error) * $signed({22'd0, kp}) * 32'sd16;
    assign increment = 32'(error) * $signed({22'd0, ki});
    assign integral_next = clamp(integral - increment);
    assign word_next = clamp(integral_next - proportional);

    // WORD REGISTER
    // Until the loop runs the presets drive the DCO directly and the integrator follows them,
    // so the first word the loop writes starts from the preset. A dropped code holds the state.
    logic [4:0]  band_held;
    logic [10:0] fine_held;
    logic        running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            band_held <= '0;
            fine_held <= '0;
            running <= 1'b0;
        end else if (!run) begin
            integral <= $signed({21'd0, fine_preset}) <<< (FRACTION - 5);
            band_held <= band_preset;
            fine_held <= fine_preset;
            running <= 1'b0;
        end else if (valid) begin
            integral <= integral_next;
            fine_held <= 11'(word_next >>> (FRACTION - 5));
            running <= 1'b1;
        end
    end

    assign band = running ? band_held : band_preset;
    assign fine_word = running ? fine_held : fine_preset;
    assign fine_next = !run ? fine_preset : valid ? 11'(word_next >>> (FRACTION - 5)) : fine_word;

endmodule
