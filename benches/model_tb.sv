// Model testbench: stimulus file in, response file out
`timescale 1ns/1ps

module model_tb #(
    parameter CODE_TABLE = "",
    parameter CELL_TABLE = ""
);

    logic [6:0] code;
    real        phase;
    real        load_voltage;
    real        load_amplitude;
    real        load_phase;

    dubhe_polar_model #(
        .CODE_TABLE(CODE_TABLE),
        .CELL_TABLE(CELL_TABLE)
    ) model (
        .code          (code),
        .phase         (phase),
        .load_voltage  (load_voltage),
        .load_amplitude(load_amplitude),
        .load_phase    (load_phase)
    );

    // Apply each line of code and carrier phase, and write the load voltage, amplitude and phase
    initial begin
        string stimulus_path;
        string response_path;
        string line;
        int    stimulus;
        int    response;
        int    fields;
        int    value;
        int    count;
        real   angle;
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
            $fatal(1, "model_tb: give +stimulus=FILE and +response=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "model_tb: cannot open %s", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0)
            $fatal(1, "model_tb: cannot write %s", response_path);
        count = 0;
        #1;
        while ($fgets(line, stimulus) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%d %f", value, angle);
            if (fields != 2 || value < 0 || value > 127)
                $fatal(1, "model_tb: %s: unreadable line '%s'", stimulus_path, line);
            code = value;
            phase = angle;
            #1;
            $fwrite(response, "%.9e %.9e %.9e\n", load_voltage, load_amplitude, load_phase);
            count++;
        end
        $fclose(stimulus);
        $fclose(response);
        $display("model_tb: %0d samples", count);
        $finish;
    end

endmodule
