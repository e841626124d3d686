// ============================================================================
// detector_unit.va    Square-law detector unit model
// ============================================================================

`include "disciplines.vams"

module detector_unit(pin, outp, outn, vss);
    input pin;
    output outp, outn;
    inout vss;
    electrical pin, outp, outn, vss;

    // Input is the available power at RFIN in dBm, as the voltage of pin.
    // Sensitivity and knee refer to OUTP-OUTN, offset and lsb to VOUT.
    parameter real sensitivity = 900     from (0:inf);      // V/W
    parameter real knee        = 0.3     from (0:inf);      // V
    parameter real sharpness   = 1.0     from (0:inf);
    parameter real gain        = 4.5     from (0:inf);      // V/V
    parameter real lsb         = 4.4e-3  from [0:inf);      // V
    parameter real common      = 1.35;                      // V
    parameter real rout        = 18e3    from (0:inf);      // ohm
    parameter real cout        = 0.67e-12 from [0:inf);     // F

    (* type="instance" *) parameter real    tap_db = 0;     // dB after TAP0
    (* type="instance" *) parameter real    offset = 0;     // V
    (* type="instance" *) parameter integer code   = 32 from [0:63];
    (* type="instance" *) parameter integer centre = 0  from [0:1];

    real watts, square, detected, trim;

    analog begin
        // square law and compression
        watts    = 1e-3 * pow(10, (max(V(pin, vss), -200) - tap_db) / 10);
        square   = sensitivity * watts;
        detected = square * pow(1 + pow(square / knee, sharpness),
                                -0.5 / sharpness);

        // residual offset and trim, referred from VOUT
        trim = (offset + lsb * (code - 32 + 0.5 * centre)) / gain;

        // RL and CL of each output, OUTN falling with RF
        I(outp, vss) <+ (V(outp, vss) - common) / rout
                        + cout * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - common + detected + trim) / rout
                        + cout * ddt(V(outn, vss));
    end
endmodule
