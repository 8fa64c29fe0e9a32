// ============================================================================
// lcvco_model.sv
// Real-number model of the LC VCO
// ============================================================================

`timescale 1ns / 1ps

module lcvco_model (
    input  logic [3:0] band,
    input  real        vtune,
    input  logic [2:0] tail,
    input  logic       enable,
    output real        frequency,
    output real        kvco,
    output real        amplitude,
    output logic       clk_div4
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PI          = 3.14159265358979;
    localparam int  PHASES      = 64;
    localparam real KVCO_STEP   = 0.01;
    localparam int  SOLVE_LOOPS = 12;
    localparam int  HALVINGS    = 24;
    localparam real CONVERGED   = 1.0e-7;

    localparam int  VOLTAGES_MAX    = 129;
    localparam int  TUNING_MAX      = 65;
    localparam int  AMPLITUDES_MAX  = 17;
    localparam int  FREQUENCIES_MAX = 257;

    // Grids
    localparam int  VOLTAGE     = 0;
    localparam int  TUNING      = 1;
    localparam int  LOSS_TUNING = 2;
    localparam int  AMPLITUDE   = 3;
    localparam int  FREQUENCY   = 4;

    // ------------------------------------------------------------------------
    // Parameters, from the block runs of one corner
    // ------------------------------------------------------------------------

    // Every table is per side: the current into tank_p with tank_p and tank_n
    // in opposition, over the voltage of tank_p. Amplitudes are single-ended.

    real grid      [0:4][0:FREQUENCIES_MAX-1];
    int  grid_size [0:4];

    // Index 0 holds a capacitance or inductance, index 1 a conductance
    real inductor             [0:1][0:FREQUENCIES_MAX-1];
    real varactor_cap         [0:TUNING_MAX-1][0:VOLTAGES_MAX-1];
    real band_cap             [0:15][0:VOLTAGES_MAX-1];
    real core                 [0:1][0:15][0:AMPLITUDES_MAX-1];
    real varactor_loss        [0:1][0:TUNING_MAX-1][0:AMPLITUDES_MAX-1];
    real band_loss            [0:1][0:15];
    real loss_frequency       [0:1];
    real tail_current         [0:7][0:15];
    int  default_tail;
    bit  loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    int file;

    function automatic string keyword();
        string word;
        if ($fscanf(file, "%s", word) != 1)
            $fatal(1, "lcvco_model: the parameter file ends early");
        return word;
    endfunction

    function automatic real number();
        real value;
        if ($fscanf(file, "%g", value) != 1)
            $fatal(1, "lcvco_model: a parameter is not a number");
        return value;
    endfunction

    function automatic void require(input string name);
        string word;
        word = keyword();
        if (word != name)
            $fatal(1, "lcvco_model: found %s where %s was expected", word, name);
    endfunction

    function automatic void read_grid(input int which, input string name, input int most);
        require(name);
        grid_size[which] = $rtoi(number());
        if (grid_size[which] < 2 || grid_size[which] > most)
            $fatal(1, "lcvco_model: grid %s has %0d points", name, grid_size[which]);
        for (int index = 0; index < grid_size[which]; index++)
            grid[which][index] = number();
    endfunction

    function automatic void read_shape(input string name, input int rows, input int columns);
        require(name);
        if ($rtoi(number()) != rows || $rtoi(number()) != columns)
            $fatal(1, "lcvco_model: table %s is not %0d by %0d", name, rows, columns);
    endfunction

    initial begin
        string path;
        int    frequencies;

        if (!$value$plusargs("lcvco_params=%s", path))
            $fatal(1, "lcvco_model: no +lcvco_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lcvco_model: cannot open %s", path);

        // corner name and supply, for the reader of the file
        void'(keyword()); void'(keyword());
        require("supply");          void'(number());
        require("default_tail");    default_tail = $rtoi(number());
        read_grid(VOLTAGE,     "voltages",    VOLTAGES_MAX);
        read_grid(TUNING,      "tuning",      TUNING_MAX);
        read_grid(LOSS_TUNING, "loss_tuning", TUNING_MAX);
        read_grid(AMPLITUDE,   "amplitudes",  AMPLITUDES_MAX);
        require("loss_frequencies");
        if ($rtoi(number()) != 2)
            $fatal(1, "lcvco_model: the loss is not taken at two frequencies");
        loss_frequency[0] = number();
        loss_frequency[1] = number();

        require("inductor");
        frequencies = $rtoi(number());
        if (frequencies < 2 || frequencies > FREQUENCIES_MAX || $rtoi(number()) != 3)
            $fatal(1, "lcvco_model: the inductor table has the wrong shape");
        grid_size[FREQUENCY] = frequencies;
        for (int row = 0; row < frequencies; row++) begin
            grid[FREQUENCY][row]      = number();
            inductor[0][row]          = number();
            inductor[1][row]          = number();
        end

        read_shape("varactor_cap", grid_size[TUNING], grid_size[VOLTAGE]);
        for (int row = 0; row < grid_size[TUNING]; row++)
            for (int column = 0; column < grid_size[VOLTAGE]; column++)
                varactor_cap[row][column] = number();
        read_shape("band_cap", 16, grid_size[VOLTAGE]);
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < grid_size[VOLTAGE]; column++)
                band_cap[row][column] = number();
        for (int kind = 0; kind < 2; kind++) begin
            read_shape(kind ? "core_conductance" : "core_cap", 16, grid_size[AMPLITUDE]);
            for (int row = 0; row < 16; row++)
                for (int column = 0; column < grid_size[AMPLITUDE]; column++)
                    core[kind][row][column] = number();
        end
        for (int upper = 0; upper < 2; upper++) begin
            read_shape(upper ? "varactor_conductance_high" : "varactor_conductance_low",
                       grid_size[LOSS_TUNING], grid_size[AMPLITUDE]);
            for (int row = 0; row < grid_size[LOSS_TUNING]; row++)
                for (int column = 0; column < grid_size[AMPLITUDE]; column++)
                    varactor_loss[upper][row][column] = number();
        end
        for (int upper = 0; upper < 2; upper++) begin
            read_shape(upper ? "band_conductance_high" : "band_conductance_low", 16, 1);
            for (int row = 0; row < 16; row++)
                band_loss[upper][row] = number();
        end
        read_shape("tail_current", 8, 16);
        for (int row = 0; row < 8; row++)
            for (int column = 0; column < 16; column++)
                tail_current[row][column] = number();

        $fclose(file);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    // Linear between grid points, held at the ends
    function automatic int locate(input int which, input real x);
        int index;
        index = 0;
        while (index < grid_size[which] - 2 && x > grid[which][index + 1])
            index++;
        return index;
    endfunction

    function automatic real fraction(input int which, input int index, input real x);
        real weight;
        weight = (x - grid[which][index]) / (grid[which][index + 1] - grid[which][index]);
        return (weight < 0.0) ? 0.0 : (weight > 1.0) ? 1.0 : weight;
    endfunction

    function automatic real mix(input real low, input real high, input real weight);
        return low + weight * (high - low);
    endfunction

    function automatic real core_at(input int kind, input int code, input real peak);
        int  column;
        real along;
        column = locate(AMPLITUDE, peak);
        along  = fraction(AMPLITUDE, column, peak);
        return mix(core[kind][code][column], core[kind][code][column + 1], along);
    endfunction

    function automatic real loss_at(input int upper, input int code, input int row, input real across,
                                    input int column, input real along);
        return mix(mix(varactor_loss[upper][row][column],     varactor_loss[upper][row][column + 1],     along),
                   mix(varactor_loss[upper][row + 1][column], varactor_loss[upper][row + 1][column + 1], along), across)
               + band_loss[upper][code];
    endfunction

    // Loss of the varactor and band array, linear in frequency between the
    // two drive frequencies and beyond them, never below zero. The band
    // array's loss does not depend on the amplitude.
    function automatic real passive_conductance_at(input int code, input real level, input real peak,
                                                   input real hertz);
        int  row, column;
        real across, along, low, high, loss;
        row    = locate(LOSS_TUNING, level);
        across = fraction(LOSS_TUNING, row, level);
        column = locate(AMPLITUDE, peak);
        along  = fraction(AMPLITUDE, column, peak);
        low    = loss_at(0, code, row, across, column, along);
        high   = loss_at(1, code, row, across, column, along);
        loss   = low + (high - low) * (hertz - loss_frequency[0]) / (loss_frequency[1] - loss_frequency[0]);
        return (loss > 0.0) ? loss : 0.0;
    endfunction

    function automatic real inductor_at(input int kind, input real hertz);
        int  row;
        real along;
        row   = locate(FREQUENCY, hertz);
        along = fraction(FREQUENCY, row, hertz);
        return mix(inductor[kind][row], inductor[kind][row + 1], along);
    endfunction

    // ------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------

    // The varactor and band array follow v = a cos(theta). The fundamental of
    // C(v) dv/dt weights C(v) by 2 sin^2(theta), which is small at the peaks,
    // so a plain average over the cycle overstates the ends of the C-V.
    function automatic real side_capacitance(input int code, input real level, input real peak);
        int  row, column;
        real across, along, theta, voltage, varactor, sum;
        row    = locate(TUNING, level);
        across = fraction(TUNING, row, level);
        sum    = 0.0;
        for (int step = 0; step < PHASES; step++) begin
            theta    = 2.0 * PI * step / PHASES;
            voltage  = peak * $cos(theta);
            column   = locate(VOLTAGE, voltage);
            along    = fraction(VOLTAGE, column, voltage);
            varactor = mix(mix(varactor_cap[row][column],     varactor_cap[row][column + 1],     along),
                           mix(varactor_cap[row + 1][column], varactor_cap[row + 1][column + 1], along), across);
            sum += (varactor + mix(band_cap[code][column], band_cap[code][column + 1], along))
                   * 2.0 * $sin(theta) ** 2;
        end
        return sum / PHASES + core_at(0, code, peak);
    endfunction

    // Net conductance of one side: the core's negative conductance scaled to
    // the tail current of the code, the loss of the varactor and band array,
    // and the inductor's, whose differential conductance counts twice per side
    function automatic real side_conductance(input int code, input real level, input int tail_code,
                                             input real peak, input real hertz);
        real share;
        share = tail_current[tail_code][code] / tail_current[default_tail][code];
        return share * core_at(1, code, peak) + passive_conductance_at(code, level, peak, hertz)
               + 2.0 * inductor_at(1, hertz);
    endfunction

    // The amplitude is where the core's conductance, which falls as the pair
    // leaves saturation at the top of the swing, meets the tank loss. With no
    // such point inside the table the tank does not start (amplitude 0) or is
    // held at the table's top.
    task automatic balance(input int code, input real level, input int tail_code,
                         output real hertz, output real peak);
        real low, high, middle, differential, previous;
        peak  = 0.5;
        hertz = 1.0e9;
        for (int loop = 0; loop < SOLVE_LOOPS; loop++) begin
            previous     = hertz;
            differential = side_capacitance(code, level, peak) / 2.0;
            hertz = 1.0 / (2.0 * PI * $sqrt(inductor_at(0, hertz) * differential));
            if (loop > 1 && $abs(hertz - previous) < CONVERGED * hertz)
                return;
            low  = grid[AMPLITUDE][0];
            high = grid[AMPLITUDE][grid_size[AMPLITUDE] - 1];
            if (side_conductance(code, level, tail_code, low, hertz) > 0.0) begin
                peak = 0.0;
                return;
            end
            if (side_conductance(code, level, tail_code, high, hertz) < 0.0) begin
                peak = high;
            end else begin
                for (int halving = 0; halving < HALVINGS; halving++) begin
                    middle = (low + high) / 2.0;
                    if (side_conductance(code, level, tail_code, middle, hertz) < 0.0)
                        low = middle;
                    else
                        high = middle;
                end
                peak = (low + high) / 2.0;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    always @(band, vtune, tail, loaded) begin
        real hertz, peak, above, below, unused;
        if (loaded) begin
            balance(band, vtune, tail, hertz, peak);
            balance(band, vtune + KVCO_STEP, tail, above, unused);
            balance(band, vtune - KVCO_STEP, tail, below, unused);
            frequency = hertz;
            amplitude = 2.0 * peak;
            kvco      = (above - below) / (2.0 * KVCO_STEP);
        end
    end

    // Divided clock, f/4, while the tank runs
    initial clk_div4 = 1'b0;

    always begin
        wait (enable === 1'b1 && loaded && amplitude > 0.0);
        #(2.0e9 / frequency);
        if (enable === 1'b1 && amplitude > 0.0)
            clk_div4 = !clk_div4;
    end

endmodule
