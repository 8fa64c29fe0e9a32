// ============================================================================
// lcvco_search_cosim.sv
// Band search wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// d_cosim maps the first node of each XSPICE vector to the most significant
// bit here, so the node lists read in the same order as these vectors.

module lcvco_search_cosim (
    input  wire [2:0] inputs,
    output wire [6:0] outputs
);

    // ------------------------------------------------------------------------
    // Static settings from plusargs
    // ------------------------------------------------------------------------

    logic [7:0] target      = 8'd158;
    logic       manual      = 1'b0;
    logic [3:0] band_manual = 4'b0000;

    initial begin
        int value;

        if ($value$plusargs("target=%d", value))
            target = 8'(value);
        if ($value$plusargs("manual=%d", value))
            manual = (value != 0);
        if ($value$plusargs("band_manual=%d", value))
            band_manual = 4'(value);
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    lcvco_search search (
        .clk_ref     (inputs[2]),
        .rst_n       (inputs[1]),
        .clk_div     (inputs[0]),
        .target      (target),
        .manual      (manual),
        .band_manual (band_manual),
        .band        (outputs[6:3]),
        .busy        (outputs[2]),
        .done        (outputs[1]),
        .fail        (outputs[0])
    );

endmodule
