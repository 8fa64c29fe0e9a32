// ============================================================================
// osc_standin.sv
// Behavioural divided VCO clock for the search testbench
// ============================================================================

`timescale 1ns / 1ps

module osc_standin (
    input  logic [3:0] band,
    output logic       clk_div
);

    // ------------------------------------------------------------------------
    // Tank law
    // ------------------------------------------------------------------------

    localparam real INDUCTANCE = 5.0e-9;
    localparam real FIXED_CAP  = 2.585e-12;
    localparam real STEP_CAP   = 0.23e-12;
    localparam real PI         = 3.14159265358979;

    // Set by the testbench
    real scale     = 1.0;
    real fixed_ghz = 0.0;
    real phase_ns  = 0.0;
    bit  running   = 1'b0;

    function automatic real law_ghz(input logic [3:0] code);
        real capacitance;
        capacitance = FIXED_CAP + STEP_CAP * ((^code === 1'bx) ? 0 : code);
        return scale / (2.0 * PI * $sqrt(INDUCTANCE * capacitance)) / 1.0e9;
    endfunction

    function automatic real osc_ghz(input logic [3:0] code);
        return (fixed_ghz > 0.0) ? fixed_ghz : law_ghz(code);
    endfunction

    // ------------------------------------------------------------------------
    // Divided clock, f/4
    // ------------------------------------------------------------------------

    initial clk_div = 1'b0;

    always begin
        wait (running);
        #(phase_ns);
        while (running) begin
            #(2.0 / osc_ghz(band));
            if (running)
                clk_div = !clk_div;
        end
        clk_div = 1'b0;
    end

endmodule
