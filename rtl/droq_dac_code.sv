// ============================================================================
// rtl/droq_dac_code.sv : frequency DAC code register
// ============================================================================

module droq_dac_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [2:0] data,
    output logic       code2,
    output logic       code1,
    output logic       code0
);

    localparam logic [2:0] DEFAULT_CODE = 3'd4;

    logic [2:0] code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= DEFAULT_CODE;
        else if (load)
            code <= data;
    end

    // The pins come straight from the flip-flops, so the DAC switches never
    // see a decoding glitch.
    assign {code2, code1, code0} = code;

endmodule
