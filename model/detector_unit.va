// ============================================================================
// detector_unit.va    Square-law detector unit with its zero-level chain
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// Points of the Gauss-Chebyshev rule for the mean over one carrier cycle,
// exact for a drain current polynomial in the gate voltage up to degree 63.
`define CYCLE_POINTS 32

module detector_unit(pin, outp, outn, vout, vzero, vss);
    input pin, vzero;
    output outp, outn, vout;
    inout vss;
    electrical pin, outp, outn, vout, vzero, vss;

    // The voltage of pin is the available power at RFIN in dBm.
    parameter real rsource     = 50      from (0:inf);     // ohm, port

    // excited device, EKV drain current at the drain's operating point
    parameter real vb          = 0.7     from (0:inf);     // V, gate bias
    parameter real vt          = 0.5;                      // V
    parameter real slope       = 1.3     from (0:inf);
    parameter real ispec       = 1e-6    from (0:inf);     // A
    parameter real theta       = 0       from [0:inf);     // 1/V

    // detector load and zero-level chain, VOUT-VZERO against OUTP-OUTN
    parameter real rl          = 18e3    from (0:inf);     // ohm
    parameter real cl          = 0.67e-12 from [0:inf);    // F
    parameter real common      = 1.35;                     // V
    parameter real gain        = 4.5     from (0:inf);     // V/V
    parameter real swing       = 1.44    from (0:inf);     // V, top of VOUT
    parameter real sharpness   = 4       from (0:inf);

    // trim DAC, referred to VOUT
    parameter real lsb         = 6.4e-3  from [0:inf);     // V
    parameter real centre_step = 3.2e-3;                   // V

    (* type="instance" *) parameter real    coupling = 0.9 from [0:inf);
    (* type="instance" *) parameter real    offset   = 0;  // V, at code 32
    (* type="instance" *) parameter integer code     = 32 from [0:63];
    (* type="instance" *) parameter integer centre   = 0  from [0:1];

    real ut, watts, amplitude, idle, mean, phase, excess, limit, response;
    integer k;

    analog function real drain;
        input gate, vt, slope, ispec, theta, ut;
        real gate, vt, slope, ispec, theta, ut, x, f;
        begin
            x = (gate - vt) / (2 * slope * ut);
            f = (x > 40) ? x : ln(1 + exp(x));
            drain = ispec * f * f / (1 + theta * 2 * slope * ut * f);
        end
    endfunction

    analog begin
        ut = $vt;

        // gate amplitude of the carrier from the available power
        watts     = 1e-3 * pow(10, max(V(pin, vss), -200) / 10);
        amplitude = coupling * 2 * sqrt(2 * rsource * watts);

        // mean drain current over one cycle, less the replica's
        idle = drain(vb, vt, slope, ispec, theta, ut);
        mean = 0;
        for (k = 0; k < `CYCLE_POINTS; k = k + 1) begin
            phase = `M_PI * (k + 0.5) / `CYCLE_POINTS;
            mean  = mean + drain(vb + amplitude * cos(phase), vt, slope,
                                 ispec, theta, ut);
        end
        excess = mean / `CYCLE_POINTS - idle;

        // RL and CL of each output, OUTN pulled down by the excess current
        I(outp, vss) <+ (V(outp, vss) - common) / rl
                        + cl * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - common) / rl + excess
                        + cl * ddt(V(outn, vss));

        // amplifier with trim and residual, limited at the top of its swing
        response = gain * V(outp, outn) + offset
                   + lsb * (code - 32) + centre_step * centre;
        limit    = max(swing - V(vzero, vss), 1e-3);
        V(vout, vzero) <+ response
                          * pow(1 + pow(max(response, 0) / limit, sharpness),
                                -1 / sharpness);
    end
endmodule
