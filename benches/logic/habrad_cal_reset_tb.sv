// ============================================================================
// habrad_cal_reset_tb.sv    Reset test for unknown outputs
// ============================================================================

`timescale 1ns / 1ps

module habrad_cal_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  SEED   = 7321;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic [1:0] sel      = 2'd0;
    logic       decision = 1'b0;
    wire  [5:0] trim0;
    wire  [5:0] trim1;
    wire  [5:0] trim2;
    wire  [2:0] centre;
    wire  [2:0] mux;
    wire        strobe;
    wire        ready;

    habrad_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .sel      (sel),
        .decision (decision),
        .trim0    (trim0),
        .trim1    (trim1),
        .trim2    (trim2),
        .centre   (centre),
        .mux      (mux),
        .strobe   (strobe),
        .ready    (ready)
    );

    int unknown_outputs = 0;
    int seed            = SEED;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    // One count for each output port holding an X or Z bit.
    task automatic check(input string where);
        int found;
        found = 0;
        if ((^trim0)  === 1'bx) found++;
        if ((^trim1)  === 1'bx) found++;
        if ((^trim2)  === 1'bx) found++;
        if ((^centre) === 1'bx) found++;
        if ((^mux)    === 1'bx) found++;
        if (strobe !== 1'b0 && strobe !== 1'b1) found++;
        if (ready  !== 1'b0 && ready  !== 1'b1) found++;
        if (found != 0)
            $display("UNKNOWN at %0.1f ns, %s: trim %b %b %b, centre %b, mux %b, strobe %b, ready %b",
                     $realtime, where, trim0, trim1, trim2, centre, mux, strobe, ready);
        unknown_outputs += found;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // The decision is a known pseudo-random value, changed on each strobe.
    always @(posedge strobe)
        #2 decision = $random(seed) & 1;

    initial begin
        // Reset asserted before the clock starts
        #5 rst_n = 1'b0;
        #1 check("reset asserted, clock stopped");
        for (int value = 0; value < 4; value++) begin
            sel = 2'(value);
            #1 check("reset, clock stopped");
        end

        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        repeat (5) begin
            @(negedge clk);
            sel = 2'($unsigned($random(seed)) % 4);
            #1 check("reset, clock running");
        end

        // Release, then every half clock through calibration (116 clocks)
        // and beyond, up to the 150 clocks of its 15 us
        @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (300) begin
            #(PERIOD / 2) check("after release");
            sel = 2'($unsigned($random(seed)) % 4);
            #1 check("after release, sel moved");
        end
        // A sequence that never finishes has not shown the outputs after ready.
        if (ready !== 1'b1) begin
            $display("UNKNOWN: ready not reached");
            unknown_outputs++;
        end

        // Second reset from the calibrated state
        #13 rst_n = 1'b0;
        #1 check("second reset");
        repeat (4) @(posedge clk);
        #1 check("second reset, clocked");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
