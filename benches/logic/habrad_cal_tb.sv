// ============================================================================
// habrad_cal_tb.sv    Self-checking calibration bench around a unit model
// ============================================================================

`timescale 1ns / 1ps

module habrad_cal_tb;

    localparam real PERIOD        = 100.0;
    localparam real LSB           = 4.3;      // mV at VOUT
    localparam real TAU           = 20.0;     // ns, closed loop
    localparam real THRESHOLD     = 0.9;      // mV, comparator offset
    localparam real ALLOWANCE     = 0.05;     // mV, settling left at strobe
    localparam real STEP          = 0.5;      // ns, model time step
    localparam int  VOTES         = 9;        // strobes of each of the last bits
    localparam int  EARLY_VOTES   = 3;        // strobes of each of the first bits
    localparam int  VOTED_BITS    = 2;
    localparam int  UNIT_CLOCKS   = 2 + (6 - VOTED_BITS) * (1 + EARLY_VOTES)
                                    + VOTED_BITS * (1 + VOTES);
    localparam int  READY_CLOCKS  = 2 + 3 * UNIT_CLOCKS;
    localparam int  UNIT_STROBES  = (6 - VOTED_BITS) * EARLY_VOTES + VOTED_BITS * VOTES;
    localparam int  SEED          = 20240;
    localparam int  RANDOM_COUNT  = 38;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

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

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int  failures       = 0;
    int  seed           = SEED;
    int  units_in_range = 0;
    real worst_residual = 0.0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Analog model
    // ------------------------------------------------------------------------

    real offset [3];
    real vout = 0.0;    // VOUT less VZERO, mV

    function automatic logic [5:0] code_of(input int index);
        case (index)
            0:       return trim0;
            1:       return trim1;
            default: return trim2;
        endcase
    endfunction

    function automatic real unit_error(input int index);
        real error;
        error = offset[index] + (real'(code_of(index)) - 32.0) * LSB;
        if (centre[index] === 1'b1)
            error += LSB / 2.0;
        return error;
    endfunction

    // The model runs between the clock edges to keep clear of their races.
    initial begin
        real target;
        real decay;

        decay = $exp(-STEP / TAU);
        #(STEP / 2);
        forever begin
            target = 0.0;
            for (int index = 0; index < 3; index++)
                if (mux[index] === 1'b1)
                    target += unit_error(index);
            vout = target + (vout - target) * decay;
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------
    // Expected sequence
    // ------------------------------------------------------------------------

    logic             checking   = 1'b0;
    int               edge_count = 0;
    logic [5:0]       expected_code [3];
    logic [2:0]       expected_centre;
    logic             expected_ready;
    int               strobe_count;

    function automatic logic [2:0] decode(input logic [1:0] value);
        case (value)
            2'd0:    return 3'b001;
            2'd1:    return 3'b010;
            default: return 3'b100;
        endcase
    endfunction

    // Step running in the clock after edge n, or -1 outside the search.
    // Steps 0 and 1 settle the unit, and each bit then has one trial clock
    // followed by its strobe clocks.
    function automatic int step_after(input int count);
        if (count < 2 || count >= READY_CLOCKS)
            return -1;
        return (count - 2) % UNIT_CLOCKS;
    endfunction

    function automatic int strobes_of(input int bit_index);
        return bit_index < VOTED_BITS ? VOTES : EARLY_VOTES;
    endfunction

    // Bit of a step, 5 down to 0, or -1 in the settling steps
    function automatic int bit_of(input int step);
        int first;
        if (step < 2)
            return -1;
        first = 2;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            if (step < first + 1 + strobes_of(bit_index))
                return bit_index;
            first += 1 + strobes_of(bit_index);
        end
        return -1;
    endfunction

    // Strobe of a step within its bit, from 0, or -1 in a trial clock
    function automatic int vote_of(input int step);
        int first;
        if (step < 2)
            return -1;
        first = 2;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            if (step < first + 1 + strobes_of(bit_index))
                return step - first - 1;
            first += 1 + strobes_of(bit_index);
        end
        return -1;
    endfunction

    function automatic logic strobe_clock(input int count);
        return step_after(count) >= 0 && vote_of(step_after(count)) >= 0;
    endfunction

    function automatic logic [2:0] expected_mux(input int count);
        if (count < 2 || count >= READY_CLOCKS)
            return decode(sel);
        return 3'b001 << ((count - 2) / UNIT_CLOCKS);
    endfunction

    task automatic expect_reset_state(input string where);
        if ({trim0, trim1, trim2} !== {3{6'd32}})
            fail($sformatf("%s: trim codes %0d %0d %0d, expected 32", where,
                           trim0, trim1, trim2));
        if (centre !== 3'b000)
            fail($sformatf("%s: centre %b, expected 000", where, centre));
        if (strobe !== 1'b0)
            fail($sformatf("%s: strobe high", where));
        if (ready !== 1'b0)
            fail($sformatf("%s: ready high", where));
        if (mux !== decode(sel))
            fail($sformatf("%s: mux %b with sel %0d", where, mux, sel));
    endtask

    task automatic expect_state(input int count);
        for (int index = 0; index < 3; index++)
            if (code_of(index) !== expected_code[index])
                fail($sformatf("edge %0d: trim%0d %b, expected %b", count, index,
                               code_of(index), expected_code[index]));
        if (centre !== expected_centre)
            fail($sformatf("edge %0d: centre %b, expected %b", count, centre,
                           expected_centre));
        if (ready !== expected_ready)
            fail($sformatf("edge %0d: ready %b, expected %b", count, ready,
                           expected_ready));
        if (mux !== expected_mux(count))
            fail($sformatf("edge %0d: mux %b, expected %b", count, mux,
                           expected_mux(count)));
        if (strobe !== 1'b0)
            fail($sformatf("edge %0d: strobe high in the first half clock", count));
    endtask

    // Edge n is the n-th rising edge after release. The decision that the
    // edge registers is the value held across it, and the last strobe of a
    // bit keeps the bit unless most of its strobes found VOUT above.
    int highs;

    task automatic advance(input int count, input logic sampled);
        int step;
        int unit;
        int bit_index;

        if (count >= 3 && count <= READY_CLOCKS) begin
            step = (count - 3) % UNIT_CLOCKS;
            unit = (count - 3) / UNIT_CLOCKS;
            bit_index = bit_of(step);
            if (vote_of(step) == 0)
                highs = 0;
            if (vote_of(step) >= 0) begin
                highs += sampled;
                if (vote_of(step) == strobes_of(bit_index) - 1) begin
                    expected_code[unit][bit_index] = !(2 * highs > strobes_of(bit_index));
                    if (bit_index > 0)
                        expected_code[unit][bit_index - 1] = 1'b1;
                end
            end
            if (step == UNIT_CLOCKS - 1) begin
                expected_centre[unit] = 1'b1;
                if (unit == 2)
                    expected_ready = 1'b1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // The comparator latches on the rising strobe and resolves 2 ns later.
    // In every bit the largest minority of its strobes is flipped, the
    // first ones in one run and the last ones in the next, so that only a
    // majority of all the votes gives the right bit.
    logic flip_first = 1'b1;

    always @(posedge strobe) begin
        logic above;
        int   vote;
        int   count;
        above = vout > THRESHOLD;
        vote  = vote_of(step_after(edge_count));
        count = strobes_of(bit_of(step_after(edge_count)));
        if (checking && vote >= 0 && count > 1) begin
            if (flip_first ? vote < count / 2 : vote >= count - count / 2)
                above = !above;
        end
        #2 decision = above;
    end

    // ------------------------------------------------------------------------
    // Strobe timing
    // ------------------------------------------------------------------------

    realtime last_rise_edge = 0;
    realtime unit_started = 0;
    logic [2:0] centre_sampled = 3'b000;

    always @(posedge clk)
        last_rise_edge = $realtime;

    // Every trim change but a unit's last decision must be followed by a
    // strobe rising exactly 1.5 clocks later.
    always begin
        realtime changed;
        logic    last_decision;

        @(trim0 or trim1 or trim2);
        if (checking && rst_n) begin
            changed = $realtime;
            if (changed != last_rise_edge)
                fail("trim changed away from a rising edge");
            #1;
            last_decision = centre !== centre_sampled;
            #(1.5 * PERIOD - 1.5);
            if (!last_decision) begin
                if (strobe !== 1'b0)
                    fail("strobe high before 1.5 clocks after a trim change");
                #1;
                if (strobe !== 1'b1)
                    fail("no strobe 1.5 clocks after a trim change");
            end
        end
    end

    // The first trial of a unit is the reset code, so its strobe is timed
    // from the edge that selected the unit instead.
    always @(posedge strobe) begin
        realtime rose;

        if (checking) begin
            rose = $realtime;
            strobe_count++;
            if (clk !== 1'b0 || rose - last_rise_edge != PERIOD / 2)
                fail("strobe rose away from a falling edge");
            if (!strobe_clock(edge_count))
                fail($sformatf("strobe in step %0d", step_after(edge_count)));
            if (step_after(edge_count) == 3 && rose - unit_started != 3.5 * PERIOD)
                fail("first strobe of a unit not 3.5 clocks after its selection");
            @(negedge strobe);
            if ($realtime - rose != PERIOD / 2)
                fail($sformatf("strobe %0.2f ns long", $realtime - rose));
            if ($realtime != last_rise_edge)
                fail("strobe did not end on the rising edge");
        end
    end

    // ------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------

    task automatic reset_phase(input string where);
        #37 rst_n = 1'b0;
        #1 expect_reset_state($sformatf("%s, reset asserted", where));
        for (int value = 0; value < 4; value++) begin
            sel = 2'(value);
            #1 expect_reset_state($sformatf("%s, in reset", where));
            repeat (2) @(posedge clk);
            #(PERIOD * 0.75) expect_reset_state($sformatf("%s, clocked reset", where));
        end
    endtask

    task automatic calibrate(input real first, input real second, input real third,
                             input int run);
        logic sampled;
        logic [2:0][5:0] final_code;
        int ideal;
        real error;
        real nearest;
        logic in_range;

        offset[0] = first;
        offset[1] = second;
        offset[2] = third;
        reset_phase($sformatf("run %0d", run));

        foreach (expected_code[index])
            expected_code[index] = 6'd32;
        expected_centre = 3'b000;
        expected_ready  = 1'b0;
        strobe_count    = 0;
        edge_count      = 0;
        @(posedge clk);
        #30 rst_n = 1'b1;
        checking = 1'b1;

        // sel is moved every clock to show that the search ignores it
        for (int count = 1; count <= READY_CLOCKS + 8; count++) begin
            @(posedge clk);
            sampled = decision;
            edge_count = count;
            if (step_after(count) == 0)
                unit_started = $realtime;
            advance(count, sampled);
            #10 expect_state(count);
            centre_sampled = centre;
            #20 sel = 2'($unsigned($random(seed)) % 4);
            #1 if (mux !== expected_mux(count))
                fail($sformatf("edge %0d: mux %b after sel %0d", count, mux, sel));
            #44;
            if (strobe !== strobe_clock(count))
                fail($sformatf("edge %0d: strobe %b in the second half clock",
                               count, strobe));
        end
        checking = 1'b0;

        if (strobe_count != 3 * UNIT_STROBES)
            fail($sformatf("run %0d: %0d strobes, expected %0d", run, strobe_count,
                           3 * UNIT_STROBES));
        flip_first = !flip_first;

        // Residual against the comparator threshold
        final_code = {trim2, trim1, trim0};
        for (int index = 0; index < 3; index++) begin
            ideal = 0;
            nearest = 1.0e9;
            for (int code = 0; code < 64; code++) begin
                error = offset[index] + (code - 32) * LSB;
                if (error < THRESHOLD)
                    ideal = code;
                if ((error - THRESHOLD) ** 2 < nearest ** 2)
                    nearest = error - THRESHOLD;
            end
            if ((nearest ** 2 > ALLOWANCE ** 2) && final_code[index] != 6'(ideal))
                fail($sformatf("run %0d unit %0d offset %0.2f mV: code %0d, expected %0d",
                               run, index, offset[index], final_code[index], ideal));

            // Offsets beyond the trim range end on a rail and are held to the
            // code check alone.
            error = offset[index] + (ideal - 32) * LSB;
            in_range = error >= THRESHOLD - LSB && error < THRESHOLD;
            error = offset[index] + (real'(final_code[index]) - 32.0) * LSB + LSB / 2.0;
            if (in_range) begin
                units_in_range++;
                if ((error - THRESHOLD) ** 2 > worst_residual ** 2)
                    worst_residual = error - THRESHOLD;
            end
            if (in_range && (error - THRESHOLD) ** 2 > (LSB / 2.0 + ALLOWANCE) ** 2)
                fail($sformatf("run %0d unit %0d offset %0.2f mV: residual %0.2f mV",
                               run, index, offset[index], error));
        end

        // Outputs hold after ready
        for (int value = 0; value < 4; value++) begin
            sel = 2'(value);
            #1 if (mux !== decode(sel))
                fail($sformatf("run %0d: mux %b with sel %0d after ready", run, mux, sel));
            repeat (2) @(posedge clk);
            if ({trim2, trim1, trim0} !== final_code || centre !== 3'b111
                || ready !== 1'b1 || strobe !== 1'b0)
                fail($sformatf("run %0d: outputs moved after ready", run));
        end
    endtask

    // ------------------------------------------------------------------------
    // Offset list
    // ------------------------------------------------------------------------

    real offsets [$];
    int  boundaries [5] = '{1, 17, 32, 45, 63};

    initial begin
        // Cases at the range ends and at the rails
        offsets = '{58.0, -3.6, -120.0,
                    0.0, 137.0, -134.5,
                    150.0, -140.0, 180.0,
                    -200.0, 4.3, -4.3,
                    THRESHOLD + 1.0, -THRESHOLD, LSB / 2.0};

        // Within 0.1 mV of a code boundary, both sides
        foreach (boundaries[index]) begin
            offsets.push_back(THRESHOLD - (boundaries[index] - 32) * LSB + 0.1);
            offsets.push_back(THRESHOLD - (boundaries[index] - 32) * LSB - 0.1);
        end

        // Uniform over +-160 mV
        for (int index = 0; index < RANDOM_COUNT; index++)
            offsets.push_back(($random(seed) % 16000) / 100.0);

        for (int run = 0; run * 3 + 2 < offsets.size(); run++)
            calibrate(offsets[run * 3], offsets[run * 3 + 1], offsets[run * 3 + 2], run);

        // Reset asserted in the middle of a search
        reset_phase("final");
        @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (UNIT_CLOCKS + 2 + UNIT_CLOCKS - 3) @(posedge clk);
        #55 if (strobe !== 1'b1)
            fail("no strobe where the reset is placed");
        rst_n = 1'b0;
        #1 expect_reset_state("reset during a strobe");

        $display("Residual from the threshold at worst %0.3f mV over %0d units in range, %0d offsets in all",
                 worst_residual, units_in_range, offsets.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
