// ============================================================================
// lcvco_sweep_tb.sv
// Band search over a range of targets on the VCO model
// ============================================================================

`timescale 1ns / 1ps

module lcvco_sweep_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real REF_NS         = 8.0;
    localparam real SEARCH_TUNE    = 0.9;
    localparam real LOW_TUNE       = 0.4;
    localparam real HIGH_TUNE      = 1.4;
    localparam real SETTLE_NS      = 50.0;
    localparam int  TIMEOUT_CYCLES = 400;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic [7:0] target  = 8'd0;
    logic       clk_div;
    logic [3:0] band;
    logic       busy;
    logic       done;
    logic       fail;

    lcvco_search dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .clk_div     (clk_div),
        .target      (target),
        .manual      (1'b0),
        .band_manual (4'b0000),
        .band        (band),
        .busy        (busy),
        .done        (done),
        .fail        (fail)
    );

    real vtune = SEARCH_TUNE;
    real frequency;
    real kvco;
    real amplitude;

    lcvco_model vco (
        .band      (band),
        .vtune     (vtune),
        .tail      (3'b100),
        .enable    (1'b1),
        .frequency (frequency),
        .kvco      (kvco),
        .amplitude (amplitude),
        .clk_div4  (clk_div)
    );

    always #(REF_NS / 2.0) clk_ref = !clk_ref;

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    // One line a target: target, band, done, fail, cycles, then the
    // frequency in Hz at 0.4, 0.9 and 1.4 V tuning

    initial begin
        int  first;
        int  last;
        int  cycles;
        int  points;
        real low_hz;
        real search_hz;
        real high_hz;

        if (!$value$plusargs("first_target=%d", first) || !$value$plusargs("last_target=%d", last))
            $fatal(1, "give +first_target=N and +last_target=N");
        if (first < 1 || last > 255 || first > last)
            $fatal(1, "targets %0d to %0d out of range", first, last);

        points = 0;
        for (int level = first; level <= last; level++) begin
            target = 8'(level);
            vtune  = SEARCH_TUNE;
            @(posedge clk_ref);
            #1.3;
            rst_n = 1'b0;
            repeat (3) @(posedge clk_ref);
            #2.7;
            rst_n = 1'b1;

            cycles = 0;
            do begin
                @(posedge clk_ref);
                cycles++;
                #0.1;
            end while (done !== 1'b1 && cycles < TIMEOUT_CYCLES);

            vtune = LOW_TUNE;
            #(SETTLE_NS);
            low_hz = frequency;
            vtune = HIGH_TUNE;
            #(SETTLE_NS);
            high_hz = frequency;
            vtune = SEARCH_TUNE;
            #(SETTLE_NS);
            search_hz = frequency;

            $display("point %0d %b %b %b %0d %.1f %.1f %.1f", level, band, done, fail, cycles,
                     low_hz, search_hz, high_hz);
            points++;
        end

        $display("points = %0d", points);
        $finish;
    end

endmodule
