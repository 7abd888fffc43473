// Preset codes and gains of a co-simulation run, read from plusargs.
`timescale 1ps/1fs

module presets (
    output logic [4:0]         band,
    output logic [10:0]        fine,
    output logic [3:0]         modulus,
    output logic [4:0]         trim,
    output logic [3:0]         lead,
    output logic signed [14:0] offset,
    output logic [9:0]         kp,
    output logic [9:0]         ki
);

    int value;

    initial begin
        band = $value$plusargs("band=%d", value) ? 5'(value) : 5'd8;
        fine = $value$plusargs("fine=%d", value) ? 11'(value) : 11'd1024;
        modulus = $value$plusargs("mod=%d", value) ? 4'(value) : 4'd12;
        trim = $value$plusargs("trim=%d", value) ? 5'(value) : 5'd0;
        lead = $value$plusargs("lead=%d", value) ? 4'(value) : 4'd0;
        offset = $value$plusargs("offset=%d", value) ? 15'(value) : 15'sd0;
        kp = $value$plusargs("kp=%d", value) ? 10'(value) : 10'd0;
        ki = $value$plusargs("ki=%d", value) ? 10'(value) : 10'd0;
    end

endmodule
