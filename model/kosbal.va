// ----------------------------------------------------------------------
// kosbal.va  Behavioural model of the KOSBAL balun-LNA
// ----------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kosbal(rfin, outp, outn, iref, vdd, vss);
    inout rfin, outp, outn, iref, vdd, vss;
    electrical rfin, outp, outn, iref, vdd, vss;

    // Internal nodes carry currents as voltages across RSCALE, so that
    // products 80 dB below the tone stay far above the voltage tolerance.
    electrical rfin_branch, dm_low, dm, cm_low, cm, outp_dc, outn_dc;

    // input admittance: gin + s*cin + gac*s*tac/(1 + s*tac)
    parameter real gin    = 10m   from [0:inf);
    parameter real cin    = 0.6p  from [0:inf);
    parameter real gac    = 10m   from [0:inf);
    parameter real tac    = 1n    from (0:inf);

    // supply current and reference input
    parameter real idd    = 3.4m  from [0:inf);
    parameter real riref  = 30k   from (0:inf);

    // differential current i(outp) - i(outn) against V(rfin)
    parameter real b1_dm  = 35m;
    parameter real b2_dm  = 0;
    parameter real b3_dm  = 0;
    parameter real flo_dm = 60M   from (0:inf);
    parameter real fhi_dm = 1T    from (0:inf);

    // common-mode current (i(outp) + i(outn)) / 2 against V(rfin)
    parameter real b1_cm  = 0;
    parameter real b2_cm  = 0;
    parameter real b3_cm  = 0;
    parameter real flo_cm = 60M   from (0:inf);
    parameter real fhi_cm = 1T    from (0:inf);

    // zero of the third-order terms, which rise with frequency
    parameter real f3     = 1T    from (0:inf);

    // output admittance of each output, open at DC like the coupling capacitors
    parameter real gout_p = 1m    from [0:inf);
    parameter real cout_p = 0     from [0:inf);
    parameter real gout_n = 1m    from [0:inf);
    parameter real cout_n = 0     from [0:inf);
    parameter real fdc    = 1M    from (0:inf);

    localparam real RSCALE = 1k;
    localparam real GLEAK  = 1p;

    real v, cube, y_dm, y_cm;
    real tau_lo_dm, tau_hi_dm, tau_lo_cm, tau_hi_cm, tau_dc, tau_3;

    analog begin
        tau_lo_dm = 1.0 / (`M_TWO_PI * flo_dm);
        tau_hi_dm = 1.0 / (`M_TWO_PI * fhi_dm);
        tau_lo_cm = 1.0 / (`M_TWO_PI * flo_cm);
        tau_hi_cm = 1.0 / (`M_TWO_PI * fhi_cm);
        tau_dc    = 1.0 / (`M_TWO_PI * fdc);
        tau_3     = 1.0 / (`M_TWO_PI * f3);

        // input
        I(rfin, vss)         <+ gin * V(rfin, vss) + cin * ddt(V(rfin, vss));
        I(rfin, rfin_branch) <+ gac * V(rfin, rfin_branch);
        I(rfin_branch, vss)  <+ gac * tac * ddt(V(rfin_branch, vss)) + GLEAK * V(rfin_branch, vss);

        // supply and reference
        I(vdd, vss)  <+ idd * V(vdd, vss) / max(V(vdd, vss), 0.1);
        I(iref, vss) <+ V(iref, vss) / riref;

        // Taylor series of the input voltage
        v    = V(rfin, vss);
        cube = v * v * v + tau_3 * ddt(v * v * v);
        y_dm = RSCALE * (b1_dm * v + b2_dm * v * v + b3_dm * cube);
        y_cm = RSCALE * (b1_cm * v + b2_cm * v * v + b3_cm * cube);

        // low-frequency pole, y less its low-passed copy
        I(dm_low) <+ (V(dm_low) - y_dm + tau_lo_dm * ddt(V(dm_low))) / RSCALE;
        I(cm_low) <+ (V(cm_low) - y_cm + tau_lo_cm * ddt(V(cm_low))) / RSCALE;

        // high-frequency pole
        I(dm) <+ (V(dm) - (y_dm - V(dm_low)) + tau_hi_dm * ddt(V(dm))) / RSCALE;
        I(cm) <+ (V(cm) - (y_cm - V(cm_low)) + tau_hi_cm * ddt(V(cm))) / RSCALE;

        // output currents, positive out of the pins
        I(outp, vss) <+ -(V(cm) + 0.5 * V(dm)) / RSCALE;
        I(outn, vss) <+ -(V(cm) - 0.5 * V(dm)) / RSCALE;

        // output admittance
        I(outp_dc) <+ V(outp_dc) - V(outp, vss) + tau_dc * ddt(V(outp_dc));
        I(outn_dc) <+ V(outn_dc) - V(outn, vss) + tau_dc * ddt(V(outn_dc));
        I(outp, vss) <+ gout_p * (V(outp, vss) - V(outp_dc)) + cout_p * ddt(V(outp, vss));
        I(outn, vss) <+ gout_n * (V(outn, vss) - V(outn_dc)) + cout_n * ddt(V(outn, vss));
    end
endmodule
