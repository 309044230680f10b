// ============================================================================
// benches/dac/droq_dac_model.sv : frequency DAC and oscillator model
// ============================================================================

`timescale 1ns / 1ps

module droq_dac_model (
    input  logic code2,
    input  logic code1,
    input  logic code0,
    output real  current_ua,
    output real  frequency_mhz
);

    localparam real UNIT_UA     = 10.0;
    localparam real NOMINAL_MHZ = 2.0;
    localparam real EXPONENT    = 0.64;

    // An unknown code reads as NaN, so every comparison with it fails.
    localparam logic [63:0] NOT_A_NUMBER = 64'h7ff8_0000_0000_0000;

    logic [2:0] code;
    real        ratio;

    assign code = {code2, code1, code0};

    initial begin
        current_ua    = $bitstoreal(NOT_A_NUMBER);
        frequency_mhz = $bitstoreal(NOT_A_NUMBER);
    end

    always @(code) begin
        if ($isunknown(code)) begin
            current_ua    = $bitstoreal(NOT_A_NUMBER);
            frequency_mhz = $bitstoreal(NOT_A_NUMBER);
        end else begin
            ratio         = (16.0 + code) / 20.0;
            current_ua    = UNIT_UA * ratio;
            frequency_mhz = NOMINAL_MHZ * $pow(ratio, EXPONENT);
        end
    end

endmodule
