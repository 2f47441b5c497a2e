// inctia behavioural model

`include "constants.vams"
`include "disciplines.vams"

module inctia(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // differential input after the second pole of the OTA
    electrical pole2;

    parameter integer range = 1 from [1:2];

    // OTA
    parameter real a0 = 1e5 from (1:inf);
    parameter real gm = 2.6e-3 from (0:inf);
    parameter real fp2 = 1e9 from (0:inf);
    parameter real cin = 0.25e-12 from [0:inf);
    parameter real cout = 0.4e-12 from [0:inf);
    parameter real en_white = 3e-9 from [0:inf);
    parameter real f_corner = 1e5 from [0:inf);

    // feedback of the first range, and the branch that the second range adds
    parameter real rf = 10.4e3 from (0:inf);
    parameter real cf = 0.33e-12 from [0:inf);
    parameter real rf2 = 3.5e3 from (0:inf);
    parameter real cf2 = 1e-12 from [0:inf);

    // output common mode
    parameter real vcm = 1.5;
    parameter real gcm = 1e-3 from (0:inf);

    // unit conductance of the pole nodes
    parameter real gnode = 1e-3 from (0:inf);

    real ro, vid, vcm_out, kt4;

    analog begin
        ro = a0 / gm;
        vid = V(inp, inn);
        vcm_out = (V(outp) + V(outn)) / 2;
        kt4 = 4 * `P_K * $temperature;

        // input-referred noise, then the second pole
        I(pole2) <+ gnode * (V(pole2) - vid);
        I(pole2) <+ ddt(gnode / (2 * `M_PI * fp2) * V(pole2));
        I(pole2) <+ white_noise(gnode * gnode * en_white * en_white, "ota_white");
        I(pole2) <+ flicker_noise(gnode * gnode * en_white * en_white * f_corner, 1, "ota_flicker");

        // transconductance into the output resistance and capacitance of each side
        I(outp) <+ -gm / 2 * V(pole2) + (V(outp) - vcm) / ro + ddt(cout * V(outp));
        I(outn) <+ gm / 2 * V(pole2) + (V(outn) - vcm) / ro + ddt(cout * V(outn));

        // hold the output common mode, as the common-mode loop does
        I(outp) <+ gcm * (vcm_out - vcm);
        I(outn) <+ gcm * (vcm_out - vcm);

        // summing-node capacitance, OTA input and wiring
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));

        // feedback, outn to inp and outp to inn
        I(outn, inp) <+ V(outn, inp) / rf + ddt(cf * V(outn, inp));
        I(outp, inn) <+ V(outp, inn) / rf + ddt(cf * V(outp, inn));
        I(outn, inp) <+ white_noise(kt4 / rf, "rf_thermal");
        I(outp, inn) <+ white_noise(kt4 / rf, "rf_thermal");

        // second range: a parallel branch on each side
        if (range == 2) begin
            I(outn, inp) <+ V(outn, inp) / rf2 + ddt(cf2 * V(outn, inp));
            I(outp, inn) <+ V(outp, inn) / rf2 + ddt(cf2 * V(outp, inn));
            I(outn, inp) <+ white_noise(kt4 / rf2, "rf2_thermal");
            I(outp, inn) <+ white_noise(kt4 / rf2, "rf2_thermal");
        end
    end
endmodule
