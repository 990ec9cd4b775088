// Code decoder and settle control
`timescale 1ns/1ps

module dubhe_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic [6:0] code,
    input  logic [1:0] settle,
    output logic [3:0] rowf,
    output logic [3:0] rows,
    output logic [3:0] coln,
    output logic [2:0] lsb,
    output logic       gclk,
    output logic       fast,
    output logic       ready
);

    logic       clock_gated;
    logic       reset;
    logic [1:0] release_sync;
    logic       run_n;
    logic [6:0] count;
    logic [6:0] ready_count;
    logic [6:0] half_count;
    logic       half_done;
    logic [3:0] level;

    // Gate the clock at the root
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 root_gate (
        .CLK (clk),
        .GATE(!pd),
        .GCLK(clock_gated)
    );

    assign reset = pd;
`else
    logic gate_latched;
    logic started = 1'b0;

    always_latch
        if (!clk) gate_latched <= !pd;

    assign clock_gated = clk & gate_latched;

    // Hold the reset low until time zero has started, because a pd that is
    // already high before the first process runs (as d_cosim applies it)
    // raises no edge and would leave every flop unknown.
    initial #0 started = 1'b1;

    assign reset = pd & started;
`endif

    assign gclk = clock_gated & !pd;

    // Synchronise the release of pd
    // pd falls at any phase of clk, so its release is passed through two
    // flops in the gated domain before it frees the counter and decoder. The
    // clock cannot be used to synchronise pd ahead of the gate, because every
    // flop on the free-running clock would draw current in power-down.
    always_ff @(posedge clock_gated or posedge reset)
        if (reset) release_sync <= 2'b00;
        else       release_sync <= {release_sync[0], 1'b1};

    assign run_n = !release_sync[1];

    // Select the settle length
    // Both compare values are 3 below the clock count, because the two
    // synchroniser clocks and the registered compare take that many edges.
    always_comb
        case (settle)
            2'd0:    begin ready_count = 7'd13; half_count = 7'd5;  end
            2'd1:    begin ready_count = 7'd29; half_count = 7'd13; end
            2'd2:    begin ready_count = 7'd61; half_count = 7'd29; end
            default: begin ready_count = 7'd93; half_count = 7'd45; end
        endcase

    // Count the settle clocks
    always_ff @(posedge clock_gated or posedge run_n)
        if (run_n) begin
            count     <= '0;
            half_done <= 1'b0;
            ready     <= 1'b0;
        end else begin
            if (!ready) count <= count + 7'd1;
            if (count >= half_count)  half_done <= 1'b1;
            if (count >= ready_count) ready     <= 1'b1;
        end

    assign fast = !pd & !half_done;

    // Take the thermometer level
    assign level = code[6:3];

    // Register the decoder outputs
    always_ff @(posedge clock_gated or posedge run_n)
        if (run_n) begin
            rowf <= '0;
            rows <= '0;
            coln <= '0;
            lsb  <= '0;
        end else if (ready || count >= ready_count) begin
            for (int r = 0; r < 4; r++) begin
                rowf[r] <= r < level[3:2];
                rows[r] <= r == level[3:2];
            end
            for (int c = 0; c < 4; c++)
                coln[c] <= c < level[1:0];
            lsb <= code[2:0];
        end else begin
            rowf <= '0;
            rows <= '0;
            coln <= '0;
            lsb  <= '0;
        end

endmodule
