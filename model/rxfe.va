// rxfe: behavioural model of the receiver front end, from photodiode current to differential output

`include "disciplines.vams"
`include "constants.vams"

module rxfe(in, outp, outn, vcc, gnd);
    inout in, outp, outn, vcc, gnd;
    electrical in, outp, outn, vcc, gnd;
    electrical y, z, fb, noise;

    // transimpedance and its two poles
    parameter real zt = 1300 from (-inf:inf) exclude 0;
    parameter real f0 = 10e9 from (0:inf);
    parameter real q = 0.6 from (0:inf);

    // offset-cancellation loop
    parameter real fl = 0.25e6 from (0:inf);
    parameter real loopgain = 1600 from (0.5:inf);
    parameter real vos = 0;

    // input-referred noise current density, A/sqrt(Hz)
    parameter real irn = 1e-11 from [0:inf);

    // output limiting
    parameter real vlim = 0.4 from (0:inf);

    // terminals
    parameter real vin = 0.85;
    parameter real rin = 1 from (0:inf);
    parameter real vcm = 1.5;
    parameter real rout = 1 from (0:inf);
    parameter real idd = 14e-3 from [0:inf);

    real w0, wz, isense, vod;

    analog begin
        w0 = `M_TWO_PI * f0;
        // wz is the lossy integrator's corner, which is the closed loop's zero. The closed
        // loop's -3 dB point lies at wz * sqrt((1 + T0)^2 - 2).
        wz = `M_TWO_PI * fl / sqrt((1 + loopgain) * (1 + loopgain) - 2);

        // input held near vin, photocurrent sensed in rin
        isense = (V(in, gnd) - vin) / rin;
        I(in, gnd) <+ isense;

        // white input noise current, as a voltage across 1 ohm
        I(noise) <+ V(noise) + white_noise(irn * irn, "irn");

        // two poles, natural frequency f0 and quality q:
        // y' = w0 z, z' = w0 (u - y - z/q)
        I(y) <+ ddt(V(y)) / w0 - V(z);
        I(z) <+ ddt(V(z)) / w0 + V(y) + V(z) / q - zt * (isense + V(noise) - V(fb));

        // output limiting
        vod = vlim * tanh(V(y) / vlim);

        // Loop: the integrator's output is the current subtracted at the input. Its DC gain makes
        // the loop gain T0 = loopgain, and the offset vos at its input is what stays at the output.
        I(fb) <+ ddt(V(fb)) / wz + V(fb) - loopgain / zt * (vod - vos);

        // outputs and supply
        I(outp, gnd) <+ (V(outp, gnd) - vcm - vod / 2) / rout;
        I(outn, gnd) <+ (V(outn, gnd) - vcm + vod / 2) / rout;
        I(vcc, gnd) <+ idd;
    end
endmodule
