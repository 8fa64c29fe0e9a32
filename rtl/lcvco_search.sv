// ============================================================================
// lcvco_search.sv
// Start-up band search for the LC VCO
// ============================================================================

`timescale 1ns / 1ps

module lcvco_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_div,
    input  logic [7:0] target,
    input  logic       manual,
    input  logic [3:0] band_manual,
    output logic [3:0] band,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    // ------------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------------

    // Each counter stops within three clk_div periods of window falling, and
    // the sum is read three clk_ref cycles (24 ns) after it. That leaves
    // 8.5 ns for the read path down to a 220 MHz clk_div (band 12 at 0.9 V
    // and slow_cold), the slowest code tried for a target of 0.95 GHz or
    // more. With two cycles the count could tear at ss_n40C_1v60 below
    // about 300 MHz.

    localparam int CHECK_WINDOW = 8;
    localparam int TRIAL_WINDOW = 32;
    localparam int CHECK_STOP   = 3;
    localparam int TRIAL_STOP   = 3;
    localparam int FLOOR        = 16;
    localparam int RETRIES      = 4;

    // Step 0 of a measurement follows the decision and step 1 clears the
    // counters. A trial opens its window at step 7, not 3, because a bit
    // cleared by the last decision leaves its plates to rise through their
    // pull resistors, which takes about 50 ns, and the tank runs slow until
    // then.

    localparam int CLEAR_STEP         = 1;
    localparam int CHECK_WINDOW_STEP  = 3;
    localparam int TRIAL_WINDOW_STEP  = 7;
    localparam int CHECK_LAST         = CHECK_WINDOW_STEP + CHECK_WINDOW + CHECK_STOP - 1;
    localparam int TRIAL_LAST         = TRIAL_WINDOW_STEP + TRIAL_WINDOW + TRIAL_STOP - 1;

    typedef enum logic [1:0] {
        IDLE,
        CHECK,
        TRIAL,
        FINISH
    } state_t;

    // ------------------------------------------------------------------------
    // Reset and mode synchronizers
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       rst_sync_n;
    logic [1:0] manual_pipe;
    logic       manual_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_sync_n = reset_pipe[1];

    // The mode synchronizer is cleared by rst_n, not by rst_sync_n, so it
    // already holds manual when the sequencer leaves reset, and a reset in
    // manual mode never raises busy.

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            manual_pipe <= 2'b00;
        else
            manual_pipe <= {manual_pipe[0], manual};
    end

    assign manual_sync = manual_pipe[1];

    // ------------------------------------------------------------------------
    // Edge counters, clk_div domain
    // ------------------------------------------------------------------------

    // count_clear_n is a clk_ref flop that drives the asynchronous reset of
    // every flop below, so they clear even when clk_div is not running. It is
    // released only while window is low, when each of these flops already has
    // its reset value at D, so a release close to a clk_div edge is harmless.

    logic       window;
    logic       count_clear_n;

    // Each counter is a 4-bit low part and a 4-bit high part joined by a
    // registered carry, so no clk_div path holds more than a 4-bit increment.
    // A carry still pending at the read is added back into the count.

    logic [1:0] rise_enable;
    logic [3:0] rise_low;
    logic       rise_carry;
    logic [3:0] rise_high;
    logic [8:0] rise_count;

    logic [1:0] fall_enable;
    logic [3:0] fall_low;
    logic       fall_carry;
    logic [3:0] fall_high;
    logic [8:0] fall_count;

    logic [8:0] edge_sum;

    always_ff @(posedge clk_div or negedge count_clear_n) begin
        if (!count_clear_n) begin
            rise_enable <= 2'b00;
            rise_low    <= 4'd0;
            rise_carry  <= 1'b0;
            rise_high   <= 4'd0;
        end else begin
            rise_enable <= {rise_enable[0], window};
            rise_carry  <= rise_enable[1] && (rise_low == 4'hf);
            if (rise_enable[1])
                rise_low <= rise_low + 4'd1;
            if (rise_carry)
                rise_high <= rise_high + 4'd1;
        end
    end

    always_ff @(negedge clk_div or negedge count_clear_n) begin
        if (!count_clear_n) begin
            fall_enable <= 2'b00;
            fall_low    <= 4'd0;
            fall_carry  <= 1'b0;
            fall_high   <= 4'd0;
        end else begin
            fall_enable <= {fall_enable[0], window};
            fall_carry  <= fall_enable[1] && (fall_low == 4'hf);
            if (fall_enable[1])
                fall_low <= fall_low + 4'd1;
            if (fall_carry)
                fall_high <= fall_high + 4'd1;
        end
    end

    // Read only after both counters have stopped
    assign rise_count = {1'b0, rise_high, rise_low} + {4'd0, rise_carry, 4'd0};
    assign fall_count = {1'b0, fall_high, fall_low} + {4'd0, fall_carry, 4'd0};
    assign edge_sum   = rise_count + fall_count;

    // ------------------------------------------------------------------------
    // Sequencer, clk_ref domain
    // ------------------------------------------------------------------------

    state_t     state,   state_next;
    logic [5:0] step,    step_next;
    logic [1:0] bit_sel, bit_sel_next;
    logic [2:0] retry,   retry_next;
    logic [3:0] band_q,  band_next;
    logic       fail_next;
    logic       fail_q;
    logic       busy_q;
    logic       done_q;

    // Next state
    always_comb begin
        state_next   = state;
        step_next    = step + 6'd1;
        bit_sel_next = bit_sel;
        retry_next   = retry;
        band_next    = band_q;
        fail_next    = fail_q;

        case (state)
            IDLE: begin
                step_next = 6'd0;
                if (!manual_sync) begin
                    state_next = CHECK;
                    step_next  = 6'(CLEAR_STEP);
                    retry_next = 3'd0;
                    band_next  = 4'b0000;
                    fail_next  = 1'b0;
                end
            end

            CHECK: begin
                if (step == 6'(CHECK_LAST)) begin
                    step_next = 6'd0;
                    if (edge_sum > 9'(FLOOR)) begin
                        state_next   = TRIAL;
                        bit_sel_next = 2'd3;
                        band_next    = 4'b1000;
                    end else if (retry == 3'(RETRIES)) begin
                        state_next = FINISH;
                        fail_next  = 1'b1;
                    end else begin
                        retry_next = retry + 3'd1;
                    end
                end
            end

            TRIAL: begin
                if (step == 6'(TRIAL_LAST)) begin
                    step_next = 6'd0;
                    if (edge_sum < {1'b0, target})
                        band_next[bit_sel] = 1'b0;
                    if (bit_sel == 2'd0) begin
                        state_next = FINISH;
                    end else begin
                        bit_sel_next           = bit_sel - 2'd1;
                        band_next[bit_sel - 1] = 1'b1;
                    end
                end
            end

            default: begin
                step_next = 6'd0;
            end
        endcase

        // band_manual is a static setting, so it is sampled without a
        // synchronizer
        if (manual_sync) begin
            state_next = IDLE;
            step_next  = 6'd0;
            band_next  = band_manual;
            fail_next  = 1'b0;
        end
    end

    // Registers, window and counter clear
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state         <= CHECK;
            step          <= 6'(CLEAR_STEP);
            bit_sel       <= 2'd3;
            retry         <= 3'd0;
            band_q        <= 4'b0000;
            fail_q        <= 1'b0;
            busy_q        <= 1'b0;
            done_q        <= 1'b0;
            window        <= 1'b0;
            count_clear_n <= 1'b0;
        end else begin
            state         <= state_next;
            step          <= step_next;
            bit_sel       <= bit_sel_next;
            retry         <= retry_next;
            band_q        <= band_next;
            fail_q        <= fail_next;
            busy_q        <= (state_next == CHECK) || (state_next == TRIAL);
            done_q        <= (state_next == FINISH) || manual_sync;
            count_clear_n <= !(((state_next == CHECK) || (state_next == TRIAL))
                               && (step_next == 6'(CLEAR_STEP)));
            window        <= ((state_next == CHECK)
                              && (step_next >= 6'(CHECK_WINDOW_STEP))
                              && (step_next <  6'(CHECK_WINDOW_STEP + CHECK_WINDOW)))
                          || ((state_next == TRIAL)
                              && (step_next >= 6'(TRIAL_WINDOW_STEP))
                              && (step_next <  6'(TRIAL_WINDOW_STEP + TRIAL_WINDOW)));
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Every output is a register, so a toggle of manual moves each output
    // once, at a clk_ref edge. Manual mode takes effect two to three clk_ref
    // cycles after manual changes, and reset clears the outputs in manual
    // mode too.

    assign band = band_q;
    assign busy = busy_q;
    assign done = done_q;
    assign fail = fail_q;

endmodule
