// dubhe-polar real-number model
`timescale 1ns/1ps

module dubhe_polar_model #(
    parameter        CODE_TABLE        = "",
    parameter        CELL_TABLE        = "",
    parameter real   RATIO             = 8.0,
    parameter real   LOAD_RESISTANCE   = 50.0,
    parameter real   ELEMENT_Q         = 15.0,
    parameter real   CENTRE_FREQUENCY  = 0.9e9,
    parameter real   CARRIER_FREQUENCY = 0.9e9,
    parameter real   BLOCK_CAPACITANCE = 100e-12
) (
    input  logic [6:0] code,
    input  real        phase,
    output real        load_voltage,
    output real        load_amplitude,
    output real        load_phase
);

    localparam real PI = 3.14159265358979;
    localparam int  CODES = 128;
    localparam int  THERMOMETER_CELLS = 15;
    localparam int  BINARY_CELLS = 3;

    // fundamental of the differential drain voltage, volts and radians against sin(phase)
    real drain_amplitude [0:CODES-1];
    real drain_phase [0:CODES-1];

    // balun transfer from the drain voltage to the load voltage
    real balun_gain;
    real balun_phase;

    // DC currents of each half's cells, for the static equation
    real thermometer_current [0:1][0:THERMOMETER_CELLS-1];
    real binary_current [0:1][0:BINARY_CELLS-1];

    // Load the tables and solve the balun
    // The table paths are untyped parameters, because Icarus cannot pass a string parameter on.
    initial begin
        string code_path;
        string cell_path;
        code_path = CODE_TABLE;
        cell_path = CELL_TABLE;
        if (code_path.len() == 0 && cell_path.len() == 0)
            $fatal(1, "dubhe_polar_model: neither CODE_TABLE nor CELL_TABLE is given");
        for (int index = 0; index < CODES; index++) begin
            drain_amplitude[index] = 0.0;
            drain_phase[index] = 0.0;
        end
        if (code_path.len() > 0)
            read_code_table(code_path);
        if (cell_path.len() > 0) begin
            read_cell_table(cell_path);
            compose_static();
        end
        solve_balun();
    end

    // Read one line a code: code, amplitude in volts, phase in radians
    task automatic read_code_table(input string path);
        int    handle;
        int    fields;
        int    count;
        int    index;
        real   amplitude;
        real   angle;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "dubhe_polar_model: cannot open %s", path);
        count = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%d %f %f", index, amplitude, angle);
            if (fields != 3)
                $fatal(1, "dubhe_polar_model: %s: unreadable line '%s'", path, line);
            if (index != count)
                $fatal(1, "dubhe_polar_model: %s: code %0d where %0d was expected", path, index, count);
            if (!(amplitude >= 0.0 && amplitude < 1e3) || !(angle > -1e3 && angle < 1e3))
                $fatal(1, "dubhe_polar_model: %s: code %0d has no usable amplitude and phase", path, index);
            drain_amplitude[index] = amplitude;
            drain_phase[index] = angle;
            count++;
            if (count > CODES)
                $fatal(1, "dubhe_polar_model: %s holds more than %0d codes", path, CODES);
        end
        $fclose(handle);
        if (count != CODES)
            $fatal(1, "dubhe_polar_model: %s holds %0d codes, not %0d", path, count, CODES);
    endtask

    // Read one line a cell: half (p or n), cell (t0 to t14, b0 to b2), current in amperes
    task automatic read_cell_table(input string path);
        int    handle;
        int    fields;
        int    half;
        int    number;
        int    seen [0:1][0:THERMOMETER_CELLS + BINARY_CELLS - 1];
        real   current;
        string line;
        string half_name;
        string cell_name;
        string digits;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "dubhe_polar_model: cannot open %s", path);
        for (int h = 0; h < 2; h++)
            for (int c = 0; c < THERMOMETER_CELLS + BINARY_CELLS; c++)
                seen[h][c] = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %s %f", half_name, cell_name, current);
            if (fields != 3)
                $fatal(1, "dubhe_polar_model: %s: unreadable line '%s'", path, line);
            if (half_name == "p")
                half = 0;
            else if (half_name == "n")
                half = 1;
            else
                $fatal(1, "dubhe_polar_model: %s: no half '%s'", path, half_name);
            digits = cell_name.substr(1, cell_name.len() - 1);
            number = digits.atoi();
            if (!(current > -1.0 && current < 1.0))
                $fatal(1, "dubhe_polar_model: %s: cell %s %s has no usable current", path, half_name, cell_name);
            if (cell_name == $sformatf("t%0d", number) && number < THERMOMETER_CELLS) begin
                thermometer_current[half][number] = current;
                seen[half][number]++;
            end else if (cell_name == $sformatf("b%0d", number) && number < BINARY_CELLS) begin
                binary_current[half][number] = current;
                seen[half][THERMOMETER_CELLS + number]++;
            end else
                $fatal(1, "dubhe_polar_model: %s: no cell '%s'", path, cell_name);
        end
        $fclose(handle);
        for (int h = 0; h < 2; h++)
            for (int c = 0; c < THERMOMETER_CELLS + BINARY_CELLS; c++)
                if (seen[h][c] != 1)
                    $fatal(1, "dubhe_polar_model: %s: cell %0d of half %0d is given %0d times", path, c, h, seen[h][c]);
    endtask

    // Compose each code from the cells that are on
    // The DC current of the cells stands for their fundamental, each half into Rdiff/2. The
    // phase stays that of the code table, or zero without one.
    task automatic compose_static();
        real total;
        for (int value = 0; value < CODES; value++) begin
            total = 0.0;
            for (int half = 0; half < 2; half++) begin
                for (int index = 0; index < THERMOMETER_CELLS; index++)
                    if (index < (value >> 3))
                        total += thermometer_current[half][index];
                for (int bit_index = 0; bit_index < BINARY_CELLS; bit_index++)
                    if ((value >> bit_index) & 1)
                        total += binary_current[half][bit_index];
            end
            drain_amplitude[value] = total * RATIO * LOAD_RESISTANCE / 2.0;
        end
    endtask

    // Solve the lattice balun for the load voltage over the differential drain voltage
    // The inductor arm to the load carries the DC block. The drain chokes and the arms to ground
    // load only the drains, so they do not enter this ratio.
    task automatic solve_balun();
        real reactance;
        real omega;
        real inductance;
        real capacitance;
        real inductor_real, inductor_imag;
        real capacitor_real, capacitor_imag;
        real inductor_g, inductor_b;
        real capacitor_g, capacitor_b;
        real numerator_real, numerator_imag;
        real denominator_real, denominator_imag;
        real magnitude;
        reactance = LOAD_RESISTANCE * $sqrt(RATIO);
        omega = 2.0 * PI * CARRIER_FREQUENCY;
        inductance = reactance / (2.0 * PI * CENTRE_FREQUENCY);
        capacitance = 1.0 / (2.0 * PI * CENTRE_FREQUENCY * reactance);

        // arm impedances
        inductor_real = reactance / ELEMENT_Q;
        inductor_imag = omega * inductance - 1.0 / (omega * BLOCK_CAPACITANCE);
        capacitor_real = reactance / ELEMENT_Q;
        capacitor_imag = -1.0 / (omega * capacitance);

        // arm admittances
        magnitude = inductor_real ** 2 + inductor_imag ** 2;
        inductor_g = inductor_real / magnitude;
        inductor_b = -inductor_imag / magnitude;
        magnitude = capacitor_real ** 2 + capacitor_imag ** 2;
        capacitor_g = capacitor_real / magnitude;
        capacitor_b = -capacitor_imag / magnitude;

        // half the difference of the arms over the sum of the arms and the load
        numerator_real = (inductor_g - capacitor_g) / 2.0;
        numerator_imag = (inductor_b - capacitor_b) / 2.0;
        denominator_real = inductor_g + capacitor_g + 1.0 / LOAD_RESISTANCE;
        denominator_imag = inductor_b + capacitor_b;
        balun_gain = $sqrt((numerator_real ** 2 + numerator_imag ** 2) / (denominator_real ** 2 + denominator_imag ** 2));
        balun_phase = $atan2(numerator_imag, numerator_real) - $atan2(denominator_imag, denominator_real);
    endtask

    // Load voltage at the code and carrier phase
    always @(code or phase) begin
        load_amplitude = balun_gain * drain_amplitude[code];
        load_phase = phase + drain_phase[code] + balun_phase;
        load_voltage = load_amplitude * $sin(load_phase);
    end

endmodule
