// ============================================================================
// model_eval.sv
// Tuning curves of lcvco_model for the model bench
// ============================================================================

`timescale 1ns / 1ps

module model_eval;

    localparam int POINTS = 17;

    // The tune bench's grid, in hundredths of a volt
    int levels [0:POINTS-1] = '{30, 40, 45, 50, 55, 60, 70, 80, 90, 100, 110, 120, 125, 130, 135, 140, 150};

    logic [3:0] band  = 4'd0;
    real        vtune = 0.9;
    real        frequency, kvco, amplitude;
    logic       clk_div4;

    lcvco_model model (
        .band      (band),
        .vtune     (vtune),
        .tail      (3'b100),
        .enable    (1'b0),
        .frequency (frequency),
        .kvco      (kvco),
        .amplitude (amplitude),
        .clk_div4  (clk_div4)
    );

    initial begin
        #1;
        for (int code = 0; code < 16; code++) begin
            for (int point = 0; point < POINTS; point++) begin
                band  = 4'(code);
                vtune = levels[point] / 100.0;
                #1;
                $display("point %0d %.3f %.9e %.6e %.6f", code, vtune, frequency, kvco, amplitude);
            end
        end
        $finish;
    end

endmodule
