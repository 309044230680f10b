// ============================================================================
// benches/dac/droq_dac_code_tb.sv : code register bench around the DAC model
// ============================================================================

`timescale 1ns / 1ps

module droq_dac_code_tb;

    localparam real        PERIOD_NS    = 20.0;
    localparam real        SETTLE_NS    = 1.0;
    localparam real        TOLERANCE    = 1e-5;
    localparam logic [2:0] DEFAULT_CODE = 3'd4;

    // I_F in uA and nominal frequency in MHz for each code
    function automatic real current_of(input logic [2:0] code);
        case (code)
            3'd0:    return 8.0;
            3'd1:    return 8.5;
            3'd2:    return 9.0;
            3'd3:    return 9.5;
            3'd4:    return 10.0;
            3'd5:    return 10.5;
            3'd6:    return 11.0;
            default: return 11.5;
        endcase
    endfunction

    function automatic real frequency_of(input logic [2:0] code);
        case (code)
            3'd0:    return 1.733834;
            3'd1:    return 1.802429;
            3'd2:    return 1.869585;
            3'd3:    return 1.935411;
            3'd4:    return 2.000000;
            3'd5:    return 2.063437;
            3'd6:    return 2.125795;
            default: return 2.187140;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n;
    logic       load;
    logic [2:0] data;
    logic       code2;
    logic       code1;
    logic       code0;
    real        current_ua;
    real        frequency_mhz;

    logic [2:0] expected;
    logic [2:0] unknown_seen = 3'b000;
    integer     failures = 0;
    integer     checks = 0;

    droq_dac_code dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .data  (data),
        .code2 (code2),
        .code1 (code1),
        .code0 (code0)
    );

    droq_dac_model dac (
        .code2         (code2),
        .code1         (code1),
        .code0         (code0),
        .current_ua    (current_ua),
        .frequency_mhz (frequency_mhz)
    );

    always #(PERIOD_NS / 2) if (clock_running) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic logic near(real value, real target);
        return (value - target) <= TOLERANCE && (target - value) <= TOLERANCE;
    endfunction

    task automatic check(input string step);
        logic [2:0] code;
        code = {code2, code1, code0};
        checks = checks + 1;
        if (code !== expected) begin
            failures = failures + 1;
            $display("FAIL %s: code %b, expected %b", step, code, expected);
        end else if (!near(current_ua, current_of(expected))) begin
            failures = failures + 1;
            $display("FAIL %s: I_F %f uA, expected %f uA", step, current_ua,
                     current_of(expected));
        end else if (!near(frequency_mhz, frequency_of(expected))) begin
            failures = failures + 1;
            $display("FAIL %s: frequency %f MHz, expected %f MHz", step,
                     frequency_mhz, frequency_of(expected));
        end
    endtask

    task automatic note_unknown();
        unknown_seen[2] = unknown_seen[2] | $isunknown(code2);
        unknown_seen[1] = unknown_seen[1] | $isunknown(code1);
        unknown_seen[0] = unknown_seen[0] | $isunknown(code0);
    endtask

    // Inputs change on the falling edge and are checked just after the
    // rising edge, as from a register of the same clock.
    task automatic cycle(input logic strobe, input logic [2:0] value,
                         input string step);
        @(negedge clk);
        load = strobe;
        data = value;
        @(posedge clk);
        if (rst_n === 1'b0)
            expected = DEFAULT_CODE;
        else if (strobe)
            expected = value;
        #(SETTLE_NS);
        check(step);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // codes in the order of the single loads, first code in the top bits
    localparam logic [23:0] LOAD_ORDER = {3'd3, 3'd0, 3'd7, 3'd5,
                                          3'd1, 3'd6, 3'd2, 3'd4};

    function automatic logic [2:0] load_code(input int index);
        return LOAD_ORDER[3 * (7 - index) +: 3];
    endfunction

    initial begin

        // power-on reset with no clock and unknown inputs
        rst_n = 1'bx;
        load  = 1'bx;
        data  = 3'bx;
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #(2 * PERIOD_NS);
        expected = DEFAULT_CODE;
        note_unknown();
        check("reset without clock");

        // reset held while the clock runs and the inputs are unknown
        clock_running = 1'b1;
        repeat (3) cycle(1'bx, 3'bx, "reset with unknown inputs");
        note_unknown();
        cycle(1'b1, 3'd7, "load during reset");

        // release on a falling edge, as from the reset synchroniser
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b0;
        data  = 3'bx;
        @(posedge clk);
        #(SETTLE_NS);
        note_unknown();
        check("release without strobe");

        // data moving without a strobe
        for (int value = 0; value < 8; value++)
            cycle(1'b0, value[2:0], "data without strobe");

        // single loads of every code, each held against moving data
        for (int i = 0; i < 8; i++) begin
            cycle(1'b1, load_code(i), "single load");
            cycle(1'b0, ~load_code(i), "hold after load");
            cycle(1'b0, load_code(i) ^ 3'b010, "hold after load");
        end

        // strobes with the data unchanged
        cycle(1'b1, expected, "strobe without change");
        repeat (3) cycle(1'b1, expected, "strobe held");

        // back-to-back loads, then every bit toggling
        for (int value = 1; value < 8; value++)
            cycle(1'b1, value[2:0], "back-to-back load");
        repeat (2) begin
            cycle(1'b1, 3'd0, "back-to-back toggle");
            cycle(1'b1, 3'd7, "back-to-back toggle");
        end
        cycle(1'b0, 3'd2, "hold after back-to-back");

        // reset between clock edges, then a load on the first edge after it
        cycle(1'b1, 3'd7, "load before reset");
        @(posedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        expected = DEFAULT_CODE;
        #(SETTLE_NS);
        check("reset between edges");
        repeat (2) cycle(1'b1, 3'd2, "load during reset");
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        data  = 3'd6;
        @(posedge clk);
        expected = 3'd6;
        #(SETTLE_NS);
        check("load on first edge after reset");
        cycle(1'b0, 3'd1, "hold after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("bench complete");
        $finish;
    end

endmodule
