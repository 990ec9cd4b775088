// Reset test of dubhe_ctrl
`timescale 1ns/1ps

module dubhe_ctrl_reset_tb;

    localparam real HALF_PERIOD = 4.444;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       pd;
    logic [6:0] code;
    logic [1:0] settle;
    logic [3:0] rowf, rows, coln;
    logic [2:0] lsb;
    logic       gclk, fast, ready;

    int unknown_outputs = 0;
    int samples = 0;

    dubhe_ctrl dut (.*);

    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    // Count unknown output bits at one sample
    task automatic sample(input string where);
        logic [18:0] outputs;
        int          unknown;
        outputs = {rowf, rows, coln, lsb, gclk, fast, ready};
        unknown = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) unknown++;
        samples++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("unknown at %0.3f ns (%s): rowf %b rows %b coln %b lsb %b gclk %b fast %b ready %b",
                     $realtime, where, rowf, rows, coln, lsb, gclk, fast, ready);
        end
    endtask

    // Stop a hung run without a figure line
    initial begin
        #20us;
        $display("watchdog expired at %0.3f ns", $realtime);
        $finish;
    end

    initial begin
        $display("dubhe_ctrl reset test: unknown state, pd asserted with the clock stopped");

        // Assert pd from unknown state before any clock edge
        #3;
        pd = 1'b1;
        #1;
        sample("pd asserted, clock stopped");

        // Run the clock in power-down with unknown code and strap
        $display("clock running in power-down");
        clock_on = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #0.1 sample("power-down, after rising edge");
            @(negedge clk);
            #0.1 sample("power-down, after falling edge");
        end

        // Release pd with the code still unknown
        $display("pd released, code unknown during the settle count");
        settle = 2'd0;
        @(negedge clk);
        #1.3;
        pd = 1'b0;
        #0.1 sample("pd released");
        repeat (12) begin
            @(posedge clk);
            #0.1 sample("settling, after rising edge");
            @(negedge clk);
            #0.1 sample("settling, after falling edge");
        end

        // Drive a known code before the count ends
        $display("code driven, decoder released");
        code = 7'd64;
        repeat (40) begin
            @(posedge clk);
            #0.1 sample("running, after rising edge");
            @(negedge clk);
            #0.1 sample("running, after falling edge");
            #1 code = code + 7'd13;
        end

        // Power down again from a running state
        $display("pd asserted while running");
        #1.7;
        pd = 1'b1;
        #0.1 sample("pd asserted while running");
        repeat (4) begin
            @(posedge clk);
            #0.1 sample("power-down, after rising edge");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
