// ============================================================================
// habrad_cal_cosim.sv    d_cosim wrapper with one vector each way
// ============================================================================
//
// ngspice's d_cosim maps the first node of an instance vector onto the most
// significant bit of the port, so each vector is listed in SPICE in the order
// of the tables below, left to right.
//
//   inputs   bit   signal        outputs   bits     signal
//   ------   ---   --------      -------   ------   -----------
//            4     decision                25       ready
//            3     sel[1]                  24       strobe
//            2     sel[0]                  23:21    mux[2:0]
//            1     rst_n                   20:18    centre[2:0]
//            0     clk                     17:12    trim2[5:0]
//                                          11:6     trim1[5:0]
//                                          5:0      trim0[5:0]

`timescale 1ns / 1ps

module habrad_cal_cosim (
    input  wire [4:0]  inputs,
    output wire [25:0] outputs
);

    habrad_cal calibration (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .sel      (inputs[3:2]),
        .decision (inputs[4]),
        .trim0    (outputs[5:0]),
        .trim1    (outputs[11:6]),
        .trim2    (outputs[17:12]),
        .centre   (outputs[20:18]),
        .mux      (outputs[23:21]),
        .strobe   (outputs[24]),
        .ready    (outputs[25])
    );

endmodule
