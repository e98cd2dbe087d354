// lna_feedback, small-signal behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lna_feedback(RFIN, RFOUT, PD, VCC, GND);
    inout RFIN, RFOUT, PD, VCC, GND;
    electrical RFIN, RFOUT, PD, VCC, GND;
    electrical in_couple, in_core, out_core, lag;

    // Every parameter may be set on the instance as well as on the model card.

    // coupling capacitors
    (*type="instance"*) parameter real ccouple_in = 13.10e-12 from (0:inf);   // CIN, two cap_cmim of 66.08 um
    (*type="instance"*) parameter real ccouple_out = 6.00e-12 from (0:inf);   // COUT, cap_cmim of 63.245 um

    // input and output networks
    (*type="instance"*) parameter real rin = 84.73 from (0:inf);              // S11 at 2.44 GHz
    (*type="instance"*) parameter real cin = 0.7051e-12 from [0:inf);         // S11 at 2.44 GHz
    (*type="instance"*) parameter real rout = 41.36 from (0:inf);             // S22 at 2.44 GHz
    (*type="instance"*) parameter real cout = 0.1406e-12 from [0:inf);        // S22 at 2.44 GHz

    // forward and reverse paths
    (*type="instance"*) parameter real gm = 0.2704 from [0:inf);              // S21 of 14.71 dB at 2.44 GHz
    (*type="instance"*) parameter real fpole = 5.28e9 from (0:inf);           // S21 at 1 and 5 GHz
    (*type="instance"*) parameter real grev = 1.655e-3 from [0:inf);          // S12 at 2.44 GHz, and S21 in power-down

    // noise
    (*type="instance"*) parameter real rnoise = 29.76 from [0:inf);           // NF of 2.084 dB at 27 C

    // supply
    (*type="instance"*) parameter real idd = 3.255e-3 from [0:inf);           // enabled, at tnom
    (*type="instance"*) parameter real tc_idd = 2.602e-3;                     // per K, from -40 to 125 C
    (*type="instance"*) parameter real idd_pd = 89.65e-12 from [0:inf);       // power-down, at 27 C
    (*type="instance"*) parameter real tnom = 27;                             // C
    (*type="instance"*) parameter real pd_width = 0.02 from (0:inf);          // V, PD threshold at VCC/2

    real enable, delta_t;

    analog begin
        enable = 0.5 * (1.0 - tanh((V(PD, GND) - 0.5 * V(VCC, GND)) / pd_width));
        delta_t = $temperature - (tnom + `P_CELSIUS0);

        // input network
        I(RFIN, in_couple) <+ ddt(ccouple_in * V(RFIN, in_couple));
        // The noise source sits in series with the port, so it refers to the input
        // exactly as the bench's source does, whatever the match.
        V(in_couple, in_core) <+ white_noise(4.0 * `P_K * $temperature * rnoise, "input");
        I(in_core, GND) <+ V(in_core, GND) / rin + ddt(cin * V(in_core, GND));
        I(in_core, GND) <+ -grev * V(out_core, GND);

        // forward path, a unit node lagging the input by the pole
        I(lag, GND) <+ V(lag, GND) - V(in_core, GND) + ddt(V(lag, GND)) / (`M_TWO_PI * fpole);
        I(out_core, GND) <+ enable * gm * V(lag, GND) - (1.0 - enable) * grev * V(in_core, GND);

        // output network
        I(out_core, GND) <+ V(out_core, GND) / rout + ddt(cout * V(out_core, GND));
        I(out_core, RFOUT) <+ ddt(ccouple_out * V(out_core, RFOUT));

        // supply
        I(VCC, GND) <+ enable * idd * (1.0 + tc_idd * delta_t) + (1.0 - enable) * idd_pd;
    end
endmodule
