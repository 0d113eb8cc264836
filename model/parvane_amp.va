// Parvane amplifier model: parvane_ota with its bias, as seen at its ports
`include "constants.vams"
`include "disciplines.vams"

module parvane_amp(VDD, VSS, INP, INN, OUT, LP, EN);
    inout VDD, VSS, INP, INN, OUT, LP, EN;
    electrical VDD, VSS, INP, INN, OUT, LP, EN;
    electrical n1, n2, noise_in, wake, mirror;

    // Defaults are the fit at tt. The model bench overrides them per corner,
    // except cc (the drawn Cc) and cin (the pair's gate), which it keeps.

    // full mode
    parameter real vos_full = -2.55e-05 from [-0.1:0.1];
    parameter real a0_full = 6769 from [1:inf);
    parameter real gm1_full = 0.72e-3 from (0:inf);
    parameter real cc_full = 5.5e-12 from (0:inf);
    parameter real cin_full = 0.65e-12 from [0:inf);
    parameter real islew_full = 91.2e-6 from (0:inf);
    parameter real p2_full = 25.4e6 from (0:inf);
    parameter real white_full = 7.41e-9 from [0:inf);
    parameter real flicker_full = 1.33e-6 from [0:inf);
    parameter real tau_full = 3.87e-6 from (0:inf);
    parameter real ctail_full = 2.52e-12 from [0:inf);
    parameter real fmirror_full = 3.66e6 from (0:inf);

    // LP mode
    parameter real vos_lp = -9.58e-06 from [-0.1:0.1];
    parameter real a0_lp = 3225 from [1:inf);
    parameter real gm1_lp = 0.194e-3 from (0:inf);
    parameter real cc_lp = 4e-12 from (0:inf);
    parameter real cin_lp = 0.56e-12 from [0:inf);
    parameter real islew_lp = 19.8e-6 from (0:inf);
    parameter real p2_lp = 13.5e6 from (0:inf);
    parameter real white_lp = 16.1e-9 from [0:inf);
    parameter real flicker_lp = 1.45e-6 from [0:inf);
    parameter real tau_lp = 4e-6 from (0:inf);
    parameter real ctail_lp = 1.04e-12 from [0:inf);
    parameter real fmirror_lp = 2.22e6 from (0:inf);

    parameter real rout = 5 from (0:inf);
    parameter real lp_width = 0.05 from (0:inf);
    parameter real en_width = 0.05 from (0:inf);
    parameter real tau_off = 20e-9 from (0:inf);

    real mode, vos, a0, gm1, cc, cin, islew, p2, white, flicker, tau, ctail, fmirror;
    real enable, awake, vid;

    analog begin
        // mode weight, 0 in full mode and 1 in LP mode
        mode = 0.5*(1 + tanh((V(LP, VSS) - 0.5*V(VDD, VSS))/lp_width));
        vos = vos_full + mode*(vos_lp - vos_full);
        a0 = a0_full + mode*(a0_lp - a0_full);
        gm1 = gm1_full + mode*(gm1_lp - gm1_full);
        cc = cc_full + mode*(cc_lp - cc_full);
        cin = cin_full + mode*(cin_lp - cin_full);
        islew = islew_full + mode*(islew_lp - islew_full);
        p2 = p2_full + mode*(p2_lp - p2_full);
        white = white_full + mode*(white_lp - white_full);
        flicker = flicker_full + mode*(flicker_lp - flicker_full);
        tau = tau_full + mode*(tau_lp - tau_full);
        ctail = ctail_full + mode*(ctail_lp - ctail_full);
        fmirror = fmirror_full + mode*(fmirror_lp - fmirror_full);

        // Every ddt takes a whole charge. Written as a mode-dependent factor
        // times ddt(V), the derivative becomes an unknown of its own, which
        // trapezoidal integration leaves ringing, and a transient crawls on
        // at picosecond steps.

        // enable weight, 0 in shutdown and 1 awake, and its lag
        // The lag is 1 F charged through 1/tau, not tau charged through
        // 1 Ohm, so that a change of mode leaves the lagged weight in place.
        // It rises with the fitted tau and falls with tau_off, because the
        // pull-ups take every bias line to VDD within tens of ns, while
        // waking recharges them from the reference.
        enable = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/en_width));
        I(wake, VSS) <+ (V(wake, VSS) - enable)*(enable/tau + (1 - enable)/tau_off)
            + ddt(V(wake, VSS));

        // Floor the lagged weight, because the first stage divides by it and
        // with EN low at 1.98 V the tanh rounds it to exactly 0.
        awake = max(V(wake, VSS), 1e-12);

        // input noise, as the voltage across 1 Ohm
        I(noise_in, VSS) <+ V(noise_in, VSS);
        I(noise_in, VSS) <+ white_noise(white*white, "white");
        I(noise_in, VSS) <+ flicker_noise(flicker*flicker, 1, "flicker");

        vid = V(INP, INN) + vos + V(noise_in, VSS);

        // pair's gate capacitance, both sides in series through the tail
        I(INP, INN) <+ ddt(cin*V(INP, INN));

        // first stage, tanh slew limit into R1 parallel C1
        // The second stage's gain A2 is 1, so n1 carries the output swing,
        // R1 = a0/gm1 and C1 = cc. Only a0, gm1/cc and islew/cc reach the
        // ports, so any other split of the gain would fit the same figures.
        // While the IP wakes, the lagged weight ramps the slew current and
        // leaves gm1 alone.
        I(VSS, n1) <+ awake*islew*tanh(gm1*vid/(awake*islew));
        I(n1, VSS) <+ V(n1, VSS)*gm1/a0 + ddt(cc*V(n1, VSS));

        // tail capacitance through the mirror
        // The tail follows the inputs' common mode, and its capacitance takes
        // a current from both halves of the pair. The INP half's share reaches
        // n1 at once and the INN half's only through the mirror, one pole
        // later, so n1 keeps the difference. It makes the closed loop's
        // response to INP fall faster than its loop gain, and the mirror
        // carries it as 1 A a volt.
        I(mirror, VSS) <+ V(mirror, VSS) - ddt(0.25*ctail*(V(INP, VSS) + V(INN, VSS)))
            + ddt(V(mirror, VSS)/(`M_TWO_PI*fmirror));
        I(VSS, n1) <+ ddt(0.25*ctail*(V(INP, VSS) + V(INN, VSS))) - V(mirror, VSS);

        // second pole
        I(n2, VSS) <+ V(n2, VSS) - V(n1, VSS) + ddt(V(n2, VSS)/(`M_TWO_PI*p2));

        // output, resting at mid-supply for zero input
        // A few ohms keep the 2 pF load's pole far above the loop. In
        // shutdown the output lets go and the divider pulls OUT to VSS.
        I(OUT, VSS) <+ awake*(V(OUT, VSS) - 0.5*V(VDD, VSS) - V(n2, VSS))/rout;
    end
endmodule
