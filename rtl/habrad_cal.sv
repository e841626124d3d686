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

    // The last two bits are each decided by a majority of VOTES strobes, to
    // narrow the decision noise where the search ends, and the first four
    // by a majority of EARLY_VOTES. A single strobe carries 1.9 to 2.0 mV of
    // noise, and on the noise record one wrong decision on bit 3, 5.6 mV
    // from the threshold, left a unit two codes off at 7.63 mV. Both must
    // be odd. The search takes 2 + 3 * 38 = 116 clocks.
    localparam int         VOTES       = 9;
    localparam int         EARLY_VOTES = 3;
    localparam int         VOTED_BITS  = 2;
    localparam logic [5:0] MID_CODE   = 6'b100000;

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

    // A unit settles for two clocks. Each bit then takes one clock for its
    // trial to settle and one clock for each strobe, and the decision of a
    // strobe is registered at the end of its clock.
    logic [1:0]       unit;
    logic             settling;
    logic             settled;
    logic [2:0]       bit_index;
    logic [3:0]       phase;
    logic [3:0]       tally;
    logic [2:0][5:0]  code;
    logic             arm;

    logic [2:0]       selected;
    logic [5:0]       trial_bit;
    logic [5:0]       next_bit;
    logic [3:0]       strobes;
    logic [3:0]       highs;
    logic             above;
    logic             deciding;
    logic             last_bit;

    assign selected  = 3'b001 << unit;
    assign trial_bit = 6'b000001 << bit_index;
    assign next_bit  = trial_bit >> 1;
    assign strobes   = (bit_index < 3'(VOTED_BITS)) ? 4'(VOTES) : 4'(EARLY_VOTES);
    assign highs     = tally + 4'(decision);
    assign above     = {highs, 1'b0} > {1'b0, strobes};
    assign deciding  = !settling && phase == strobes;
    assign last_bit  = bit_index == 3'd0;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            unit      <= 2'd0;
            settling  <= 1'b1;
            settled   <= 1'b0;
            bit_index <= 3'd5;
            phase     <= 4'd0;
            tally     <= 4'd0;
            code      <= {3{MID_CODE}};
            centre    <= 3'b000;
            ready     <= 1'b0;
            arm       <= 1'b0;
        end else if (!ready) begin
            arm <= 1'b0;

            // The first trial (100000) is the reset code, so the end of the
            // settling clocks writes nothing.
            if (settling) begin
                settled <= 1'b1;
                if (settled) begin
                    settling <= 1'b0;
                    settled  <= 1'b0;
                end
            end else if (deciding) begin
                for (int index = 0; index < 3; index++) begin
                    if (selected[index])
                        code[index] <= (code[index] & ~(trial_bit & {6{above}}))
                                       | next_bit;
                end
                phase <= 4'd0;
                tally <= 4'd0;
                if (last_bit) begin
                    bit_index <= 3'd5;
                    settling  <= 1'b1;
                    unit      <= unit + 2'd1;
                    centre    <= centre | selected;
                    ready     <= unit == 2'd2;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                if (phase != 4'd0)
                    tally <= highs;
                phase <= phase + 4'd1;
                arm   <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Comparator strobe
    // ------------------------------------------------------------------------

    // The strobe is the difference of two registers on opposite edges. In a
    // strobe clock the falling edge sets it, and the next rising edge, which
    // registers the decision, clears it, so strobes in successive clocks
    // stay apart and one register changes at a time, which never glitches.
    logic rise_copy;
    logic fall_copy;

    always_ff @(negedge clk or negedge running) begin
        if (!running)
            fall_copy <= 1'b0;
        else
            fall_copy <= arm ? !rise_copy : rise_copy;
    end

    always_ff @(posedge clk or negedge running) begin
        if (!running)
            rise_copy <= 1'b0;
        else
            rise_copy <= fall_copy;
    end

    assign strobe = fall_copy ^ rise_copy;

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
