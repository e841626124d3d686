// ============================================================================
// habrad_cal.sv    Calibration sequencer for the trim search
// ============================================================================

`timescale 1ns / 1ps

module habrad_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       decision,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [2:0] centre,
    output logic [2:0] mux,
    output logic       strobe,
    output logic       ready
);

    localparam logic [3:0] LAST_STEP = 4'd13;
    localparam logic [5:0] MID_CODE  = 6'b100000;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] synchroniser;
    logic       running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            synchroniser <= 2'b00;
        else
            synchroniser <= {synchroniser[0], 1'b1};
    end

    assign running = synchroniser[1];

    // ------------------------------------------------------------------------
    // Sequence state
    // ------------------------------------------------------------------------

    // Steps 0 and 1 settle the unit. Each later pair of steps is one bit,
    // with the trial set at the start of the even step and the decision
    // registered at the end of the odd one.
    logic [1:0]       unit;
    logic [3:0]       step;
    logic [2:0][5:0]  code;
    logic             arm;
    logic             arm_late;

    logic [2:0]       selected;
    logic [5:0]       trial_bit;
    logic [5:0]       next_bit;
    logic             deciding;
    logic             last_step;

    assign selected  = 3'b001 << unit;
    assign trial_bit = 6'(7'b1000000 >> step[3:1]);
    assign next_bit  = trial_bit >> 1;
    assign deciding  = step[0] && step != 4'd1;
    assign last_step = step == LAST_STEP;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            unit   <= 2'd0;
            step   <= 4'd0;
            code   <= {3{MID_CODE}};
            centre <= 3'b000;
            ready  <= 1'b0;
            arm    <= 1'b0;
        end else if (!ready) begin
            arm <= !step[0] && step != 4'd0;

            // The first trial (100000) is the reset code, so the end of the
            // settling steps writes nothing.
            if (deciding) begin
                for (int index = 0; index < 3; index++) begin
                    if (selected[index])
                        code[index] <= (code[index] & ~(trial_bit & {6{decision}}))
                                       | next_bit;
                end
            end

            if (last_step) begin
                step   <= 4'd0;
                unit   <= unit + 2'd1;
                centre <= centre | selected;
                ready  <= unit == 2'd2;
            end else begin
                step <= step + 4'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Comparator strobe
    // ------------------------------------------------------------------------

    // arm covers the second clock of each bit. Its copy on the falling edge
    // starts the strobe half a clock later, and arm itself ends it just after
    // the rising edge that registers the decision, so the AND of two
    // registers never glitches.
    always_ff @(negedge clk or negedge running) begin
        if (!running)
            arm_late <= 1'b0;
        else
            arm_late <= arm;
    end

    assign strobe = arm && arm_late;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign trim0 = code[0];
    assign trim1 = code[1];
    assign trim2 = code[2];

    always_comb begin
        if (running && !ready)
            mux = selected;
        else if (sel == 2'd0)
            mux = 3'b001;
        else if (sel == 2'd1)
            mux = 3'b010;
        else
            mux = 3'b100;
    end

endmodule
