// ============================================================================
// lcvco_search_tb.sv
// Self-checking testbench for the band search
// ============================================================================

`timescale 1ns / 1ps

module lcvco_search_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real REF_NS          = 8.0;
    localparam real WINDOW_NS       = 256.0;
    localparam int  SEARCH_CYCLES   = 179;
    localparam int  CHECK_CYCLES    = 14;
    localparam int  NO_CLOCK_CYCLES = 71;
    localparam int  BUDGET_CYCLES   = 187;
    localparam int  TIMEOUT_CYCLES  = 400;
    localparam int  TRIAL_LAST      = 40;

    // ------------------------------------------------------------------------
    // Design and stand-in
    // ------------------------------------------------------------------------

    logic       clk_ref     = 1'b0;
    logic       rst_n       = 1'b1;
    logic [7:0] target      = 8'd158;
    logic       manual      = 1'b0;
    logic [3:0] band_manual = 4'b0000;
    logic       clk_div;
    logic [3:0] band;
    logic       busy;
    logic       done;
    logic       fail;
    logic [6:0] outputs;

    lcvco_search dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .clk_div     (clk_div),
        .target      (target),
        .manual      (manual),
        .band_manual (band_manual),
        .band        (band),
        .busy        (busy),
        .done        (done),
        .fail        (fail)
    );

    osc_standin standin (
        .band    (band),
        .clk_div (clk_div)
    );

    always #(REF_NS / 2.0) clk_ref = !clk_ref;

    // Icarus gives a wrong $isunknown of a concatenation, so test one vector
    assign outputs = {band, busy, done, fail};

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int passed     = 0;
    int failed     = 0;
    int unknowns   = 0;
    int trials     = 0;
    int bad_counts = 0;
    bit watching   = 1'b0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // Reset test: from the first reset on, no output may be x or z
    always @(posedge clk_ref) begin
        if (watching && $isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 5)
                $display("unknown output at %0t ns: band=%b busy=%b done=%b fail=%b",
                         $time, band, busy, done, fail);
        end
    end

    // Every trial count must lie within one edge of the stand-in frequency
    always @(posedge clk_ref) begin
        if (watching && rst_n && dut.step == 6'(TRIAL_LAST)) begin
            real expected;
            expected = standin.osc_ghz(dut.band_q) * WINDOW_NS / 2.0;
            trials++;
            if ((dut.edge_sum - expected) >= 1.0 || (expected - dut.edge_sum) >= 1.0) begin
                bad_counts++;
                $display("count %0d for band %b, stand-in gives %.2f",
                         dut.edge_sum, dut.band_q, expected);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic real edges(input logic [3:0] code);
        return standin.osc_ghz(code) * WINDOW_NS / 2.0;
    endfunction

    // Highest code whose count reaches the target, or 0000 when none does
    function automatic logic [3:0] expected_band(input logic [7:0] level);
        logic [3:0] result;
        result = 4'b0000;
        for (int code = 0; code < 16; code++)
            if (edges(4'(code)) >= level)
                result = 4'(code);
        return result;
    endfunction

    // A case is only meaningful when no code sits within one edge of target
    function automatic bit clear_of_target(input logic [7:0] level);
        real distance;
        clear_of_target = 1'b1;
        for (int code = 0; code < 16; code++) begin
            distance = edges(4'(code)) - level;
            if (distance < 1.0 && distance > -1.0)
                clear_of_target = 1'b0;
        end
    endfunction

    task automatic start_clock(input real scale, input real fixed_ghz, input real phase_ns);
        standin.running   = 1'b0;
        #1;
        standin.scale     = scale;
        standin.fixed_ghz = fixed_ghz;
        standin.phase_ns  = phase_ns;
        standin.running   = 1'b1;
    endtask

    task automatic stop_clock();
        standin.running = 1'b0;
    endtask

    // Reset away from the clk_ref edges, then release it 2.7 ns after one
    task automatic pulse_reset();
        @(posedge clk_ref);
        #1.3;
        rst_n = 1'b0;
        watching = 1'b1;
        repeat (3) @(posedge clk_ref);
        #2.7;
        rst_n = 1'b1;
    endtask

    // clk_ref rising edges from reset release up to the one that raises done
    task automatic wait_done(output int cycles);
        cycles = 0;
        do begin
            @(posedge clk_ref);
            cycles++;
            #0.1;
        end while (!done && cycles < TIMEOUT_CYCLES);
    endtask

    task automatic search_case(input string name, input real scale, input logic [7:0] level);
        int         cycles;
        logic [3:0] expected;
        target   = level;
        start_clock(scale, 0.0, 0.37 * (level % 7));
        expected = expected_band(level);
        check({name, ": no code within one edge of target"}, clear_of_target(level));
        pulse_reset();
        wait_done(cycles);
        $display("      scale %.2f target %0d: band %b, expected %b, %0d cycles",
                 scale, level, band, expected, cycles);
        check({name, ": band"}, band === expected);
        check({name, ": done, not busy, no fail"}, done === 1'b1 && busy === 1'b0 && fail === 1'b0);
        check({name, ": cycles"}, cycles == SEARCH_CYCLES);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int cycles;
        bit reset_ok;

        // First reset, asserted between clk_ref edges
        #5;
        rst_n = 1'b0;
        watching = 1'b1;
        #0.1;
        check("reset: outputs known as soon as rst_n falls",
              !$isunknown(outputs));
        check("reset: idle outputs", band === 4'b0000 && busy === 1'b0
                                     && done === 1'b0 && fail === 1'b0);
        #20;
        rst_n = 1'b1;

        // Searches
        search_case("nominal, target 158",     1.00, 8'd158);
        search_case("slow tank, target 158",   0.95, 8'd158);
        search_case("fast tank, target 158",   1.05, 8'd158);
        search_case("nominal, target 126",     1.00, 8'd126);
        search_case("fast tank, target 142",   1.08, 8'd142);
        search_case("target above band 0000",  1.00, 8'd200);
        search_case("target below band 1111",  1.00, 8'd110);
        check("trial counts within one edge of the stand-in",
              trials == 7 * 4 && bad_counts == 0);

        // Manual mode
        target = 8'd158;
        start_clock(1.0, 0.0, 1.1);
        manual      = 1'b1;
        band_manual = 4'b1010;
        #0.1;
        check("manual: band and done at once",
              band === 4'b1010 && done === 1'b1 && busy === 1'b0 && fail === 1'b0);
        pulse_reset();
        repeat (2 * SEARCH_CYCLES) @(posedge clk_ref);
        band_manual = 4'b0110;
        #0.1;
        check("manual: held through reset and follows band_manual",
              band === 4'b0110 && done === 1'b1 && busy === 1'b0);
        check("manual: no trial while manual", dut.band_q === 4'b0000);
        manual = 1'b0;
        #0.1;
        check("manual: done drops on release", done === 1'b0);
        wait_done(cycles);
        $display("      search after manual release: band %b, %0d cycles", band, cycles);
        check("manual: release starts a full search",
              band === expected_band(8'd158) && done === 1'b1 && fail === 1'b0);

        // No clock at all
        stop_clock();
        pulse_reset();
        wait_done(cycles);
        $display("      no clock: band %b fail %b after %0d cycles", band, fail, cycles);
        check("no clock: done, fail, band 0000",
              done === 1'b1 && fail === 1'b1 && busy === 1'b0 && band === 4'b0000);
        check("no clock: gives up after the last retry", cycles == NO_CLOCK_CYCLES);

        // Clock below the count floor (100 MHz divided)
        start_clock(1.0, 0.4, 0.9);
        pulse_reset();
        wait_done(cycles);
        check("slow clock under the floor: fail", done === 1'b1 && fail === 1'b1);

        // Clock just above the floor (150 MHz divided), no band reaches target
        start_clock(1.0, 0.6, 0.9);
        pulse_reset();
        wait_done(cycles);
        check("slow clock over the floor: search runs, band 0000, no fail",
              done === 1'b1 && fail === 1'b0 && band === 4'b0000 && cycles == SEARCH_CYCLES);

        // Clock that starts during the third check
        stop_clock();
        target = 8'd158;
        fork
            begin
                #(24.0 + 2.5 * CHECK_CYCLES * REF_NS);
                start_clock(1.0, 0.0, 0.55);
            end
        join_none
        pulse_reset();
        wait_done(cycles);
        $display("      late clock: band %b after %0d cycles", band, cycles);
        check("late clock: found within the retries",
              done === 1'b1 && fail === 1'b0 && band === expected_band(8'd158));
        check("late clock: whole retries only",
              cycles > SEARCH_CYCLES && (cycles - SEARCH_CYCLES) % CHECK_CYCLES == 0);

        // Reset asserted during the second trial
        start_clock(0.95, 0.0, 0.21);
        target = 8'd158;
        pulse_reset();
        repeat (70) @(posedge clk_ref);
        #3.1;
        check("mid-search: busy before reset", busy === 1'b1 && done === 1'b0);
        rst_n = 1'b0;
        #0.1;
        reset_ok = band === 4'b0000 && busy === 1'b0 && done === 1'b0 && fail === 1'b0;
        check("mid-search: outputs cleared asynchronously", reset_ok);
        #23.0;
        rst_n = 1'b1;
        wait_done(cycles);
        check("mid-search: search repeats in full",
              band === expected_band(8'd158) && fail === 1'b0 && cycles == SEARCH_CYCLES);

        // Budget and reset test summary
        $display("      search takes %0d clk_ref cycles (%.0f ns) from reset release",
                 SEARCH_CYCLES, SEARCH_CYCLES * REF_NS);
        check("search within 1.5 us", SEARCH_CYCLES <= BUDGET_CYCLES);
        check("reset test: no unknown output at any clk_ref edge", unknowns == 0);
        $display("reset_unknowns %0d", unknowns);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
