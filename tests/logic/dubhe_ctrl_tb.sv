// Self-checking testbench of dubhe_ctrl
`timescale 1ns/1ps

module dubhe_ctrl_tb;

    localparam real HALF_PERIOD = 4.444;

    // Delay allowed from the rise of pd to cleared outputs. The gate-level run
    // sets it, because the reset there passes two flops of the cell models.
    parameter real PD_SETTLE_NS = 0.0;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [6:0] code = '0;
    logic [1:0] settle = '0;
    logic [3:0] rowf, rows, coln;
    logic [2:0] lsb;
    logic       gclk, fast, ready;

    int failures = 0;
    int checks = 0;
    int seed = 7;

    // Reference state
    int         edges = 0;
    logic       expect_ready = 1'b0;
    logic [3:0] expect_rowf = '0, expect_rows = '0, expect_coln = '0;
    logic [2:0] expect_lsb = '0;
    int         sampled_level = 0;
    realtime    pd_rise = -1.0e6;

    dubhe_ctrl dut (.*);

    // Model of the output stage, driven through the decoded lines and by the reference code
    // The table is a parameter, because the model reads it at time zero.
    parameter MODEL_TABLE = "";
    logic [6:0] line_code;
    logic [6:0] expect_code;
    real        carrier_phase = 0.0;
    real        line_voltage, line_amplitude, line_phase;
    real        expect_voltage, expect_amplitude, expect_phase;

    assign line_code = lines_to_code(rowf, rows, coln, lsb);
    assign expect_code = (!pd && expect_ready) ? {4'(sampled_level), expect_lsb} : 7'd0;

    dubhe_polar_model #(.CODE_TABLE(MODEL_TABLE)) line_model (
        .code(line_code), .phase(carrier_phase), .load_voltage(line_voltage),
        .load_amplitude(line_amplitude), .load_phase(line_phase));
    dubhe_polar_model #(.CODE_TABLE(MODEL_TABLE)) expect_model (
        .code(expect_code), .phase(carrier_phase), .load_voltage(expect_voltage),
        .load_amplitude(expect_amplitude), .load_phase(expect_phase));

    // Count the thermometer cells that the row and column lines turn on, as the sites do
    function automatic logic [6:0] lines_to_code(input logic [3:0] rowf_lines, input logic [3:0] rows_lines,
                                                 input logic [3:0] coln_lines, input logic [2:0] lsb_lines);
        logic [3:0] cells;
        cells = 0;
        for (int k = 0; k < 15; k++)
            if ((rowf_lines[k / 4] | (rows_lines[k / 4] & coln_lines[k % 4])) === 1'b1)
                cells++;
        return {cells, lsb_lines};
    endfunction

    always #(HALF_PERIOD) clk = !clk;

    // Return the settle length in clocks
    function automatic int settle_clocks(input logic [1:0] strap);
        case (strap)
            2'd0:    return 16;
            2'd1:    return 32;
            2'd2:    return 64;
            default: return 96;
        endcase
    endfunction

    // Step the reference on every rising clock edge
    always @(posedge clk) begin
        int level;
        if (pd) begin
            edges = 0;
        end else begin
            edges++;
            expect_ready = edges >= settle_clocks(settle);
            level = code[6:3];
            sampled_level = level;
            for (int r = 0; r < 4; r++) begin
                expect_rowf[r] = expect_ready && (4 * r + 4 <= level);
                expect_rows[r] = expect_ready && (level / 4 == r);
            end
            for (int c = 0; c < 4; c++)
                expect_coln[c] = expect_ready && (c < level % 4);
            expect_lsb = expect_ready ? code[2:0] : 3'd0;
        end
    end

    // Clear the reference on power-down
    always @(posedge pd) begin
        pd_rise = $realtime;
        edges = 0;
        expect_ready = 1'b0;
        expect_rowf = '0;
        expect_rows = '0;
        expect_coln = '0;
        expect_lsb = '0;
    end

    // Compare one output group
    task automatic check(input string name, input logic [3:0] actual, input logic [3:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("mismatch at %0.3f ns: %s = %b, expected %b (pd %b, settle %0d, edges %0d, code %0d)",
                     $realtime, name, actual, expected, pd, settle, edges, code);
        end
    endtask

    // Check every output against the reference
    task automatic check_all(input logic clock_phase);
        logic expect_fast;
        logic expect_gclk;

        // Wait out the reset delay after pd rises
        if (pd && $realtime - pd_rise < PD_SETTLE_NS)
            #(PD_SETTLE_NS - ($realtime - pd_rise));
        expect_fast = !pd && edges < settle_clocks(settle) / 2;
        expect_gclk = !pd && edges > 0 && clock_phase;
        check("rowf", rowf, expect_rowf);
        check("rows", rows, expect_rows);
        check("coln", coln, expect_coln);
        check("lsb", {1'b0, lsb}, {1'b0, expect_lsb});
        check("ready", {3'b0, ready}, {3'b0, !pd && expect_ready});
        check("fast", {3'b0, fast}, {3'b0, expect_fast});
        check("gclk", {3'b0, gclk}, {3'b0, expect_gclk});

        // Compare the model's amplitude through the lines with that of the code
        checks++;
        if (line_amplitude != expect_amplitude) begin
            failures++;
            $display("mismatch at %0.3f ns: model amplitude %0.4f V from the lines (code %0d), expected %0.4f V (code %0d)",
                     $realtime, line_amplitude, line_code, expect_amplitude, expect_code);
        end

        // Rebuild the thermometer cells from the row and column lines
        if (!pd && expect_ready) begin
            for (int k = 0; k < 15; k++) begin
                checks++;
                if ((rowf[k / 4] | (rows[k / 4] & coln[k % 4])) !== (k < sampled_level)) begin
                    failures++;
                    $display("mismatch at %0.3f ns: thermometer cell %0d is %b with level %0d",
                             $realtime, k, rowf[k / 4] | (rows[k / 4] & coln[k % 4]), sampled_level);
                end
            end
        end
    endtask

    // Sample after each clock edge
    always @(posedge clk) begin
        #1.0;
        check_all(1'b1);
    end

    always @(negedge clk) begin
        #1.0;
        check_all(1'b0);
    end

    // Wait for a random point well clear of the rising edge
    task automatic wait_clear_point();
        int offset_ps;
        @(posedge clk);
        offset_ps = 1500 + {$random(seed)} % 6000;
        #(offset_ps * 1ps);
    endtask

    // Apply a new code away from the sampling edge
    task automatic run_codes(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            #0.5;
            code = $random(seed);
        end
    endtask

    // Walk the row handovers and both ends of the range
    task automatic run_handovers();
        int sequence_codes[] = '{63, 64, 31, 32, 95, 96, 0, 127, 0, 64, 63, 127, 126, 8, 7, 120, 119};
        foreach (sequence_codes[i]) begin
            @(negedge clk);
            #0.5;
            code = sequence_codes[i];
        end
    endtask

    // Power down and release at a random phase
    task automatic power_cycle(input int down_clocks);
        wait_clear_point();
        pd = 1'b1;
        repeat (down_clocks) @(posedge clk);
        wait_clear_point();
        pd = 1'b0;
    endtask

    // Stop a hung run without a figure line
    initial begin
        #200us;
        $display("watchdog expired at %0.3f ns", $realtime);
        $finish;
    end

    initial begin
        $display("dubhe_ctrl bench: random codes, pd sequences, settle straps 0 to 3");
        repeat (4) @(posedge clk);

        for (int strap = 0; strap < 4; strap++) begin
            $display("settle strap %0d (%0d clocks)", strap, settle_clocks(strap));
            pd = 1'b1;
            #20;
            settle = strap;

            // Run complete wake-ups with codes changing throughout
            for (int cycle = 0; cycle < 6; cycle++) begin
                power_cycle(1 + {$random(seed)} % 5);
                run_codes(settle_clocks(settle) + 8 + {$random(seed)} % 40);
                run_handovers();
            end

            // Cut the count short with power-down
            for (int cycle = 0; cycle < 4; cycle++) begin
                power_cycle(1 + {$random(seed)} % 3);
                run_codes(1 + {$random(seed)} % settle_clocks(settle));
            end

            // Pulse pd for less than a clock
            wait_clear_point();
            pd = 1'b1;
            #(1.0 + ({$random(seed)} % 3000) * 1ps);
            pd = 1'b0;
            run_codes(settle_clocks(settle) + 20);

            // Sweep every code in order once ready
            for (int value = 0; value < 128; value++) begin
                @(negedge clk);
                #0.5;
                code = value;
            end
            repeat (2) @(posedge clk);
        end

        #10;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
