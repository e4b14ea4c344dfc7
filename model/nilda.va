// -----------------------------------------------------------------------------
// nilda.va   Behavioural model of the NILDA amplifier macro
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// The model stands for the macro with its 8.2 nH board inductor: rfin is the
// board side of Lg. Its parameters are fitted per corner by model/bench.py.
module nilda(rfin, rfout, en, vdd, vss);
    inout rfin, rfout, en, vdd, vss;
    electrical rfin, rfout, en, vdd, vss;
    electrical wake, vnoise;

    // fitted per corner by model/bench.py; the defaults are a tt fit of an
    // earlier core (6.8 nH Lg, 4 pF Cin), used where no card is given
    parameter real gain_db = 22.62;                 // S21 at 2.45 GHz, dB
    parameter real a3      = 1276.0  from [0:inf);  // cubic term at the input, 1/V^2
    parameter real nf_db   = 1.45    from [0:inf);  // noise figure at 2.45 GHz, dB
    parameter real tau     = 25.1e-9 from (0:inf);  // wake-up time constant, s
    parameter real idd_on  = 8.17e-3 from [0:inf);  // VDD current enabled, A
    parameter real idd_pd  = 9.6e-9  from [0:inf);  // VDD current in power-down, A

    // fixed
    parameter real rin     = 50.0    from (0:inf);  // input resistance, ohm
    parameter real rout    = 50.0    from (0:inf);  // output resistance, ohm
    parameter real en_soft = 0.02    from (0:inf);  // width of EN's threshold, V

    real a1;
    real x;
    real x_peak;
    real y;
    real on;
    real vn2;

    analog begin
        a1  = pow(10.0, gain_db / 20.0);
        vn2 = (pow(10.0, nf_db / 10.0) - 1.0) * `P_K * 290.0 * rin;

        // input match
        I(rfin, vss) <+ V(rfin, vss) / rin;

        // input-referred noise
        // A 1 ohm branch turns the noise current into a voltage of the same
        // density. With a matched 50 ohm source the source adds k T0 rin at
        // the input, so vn2 gives NF = 1 + vn2 / (k T0 rin).
        I(vnoise, vss) <+ V(vnoise, vss);
        I(vnoise, vss) <+ white_noise(vn2, "input");

        // cubic, clamped past its peak
        // a1 x - a3 x^3 peaks at x_peak = sqrt(a1 / (3 a3)) and folds back
        // beyond it, so the output is held at the peak there.
        x = V(rfin, vss) + V(vnoise, vss);
        if (a3 > 0.0) begin
            x_peak = sqrt(a1 / (3.0 * a3));
            if (x > x_peak)
                y = 2.0 / 3.0 * a1 * x_peak;
            else if (x < -x_peak)
                y = -2.0 / 3.0 * a1 * x_peak;
            else
                y = a1 * x - a3 * x * x * x;
        end else
            y = a1 * x;

        // wake-up, one RC state
        on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_soft));
        I(wake, vss) <+ V(wake, vss) - on;
        I(wake, vss) <+ tau * ddt(V(wake, vss));

        // output, Norton form
        // Into a matched load the output is y: S21 = a1 with rin = rout = 50.
        I(rfout, vss) <+ (V(rfout, vss) - 2.0 * y * V(wake, vss)) / rout;

        // supply
        I(vdd, vss) <+ idd_pd + (idd_on - idd_pd) * V(wake, vss);
    end
endmodule
