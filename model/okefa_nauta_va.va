// Nauta transconductor of the okefa filter, as its equations.
//
// Two input inverters turn the differential input vd into a differential output current of G vd,
// and four output inverters (two loads, two cross-coupled) leave a small differential output
// conductance gout and a large common-mode one gcm. Every figure is measured by the cell bench
// at the corner and fitted against the supply: p = p0 + p1 (vreg - vfit) + p2 (vreg - vfit)^2.
// The large-signal shape, from the bench's DC surface at the supply of the unit G, is an odd
// polynomial in vd and the differential output vo, relative to G.
`include "disciplines.vams"

module okefa_nauta_va(inp, inn, outp, outn, vreg, vss);
    inout inp, inn, outp, outn, vreg, vss;
    electrical inp, inn, outp, outn, vreg, vss;

    parameter real vfit = 1.15;                          // supply of the fit, V
    parameter real vlow = 0.9, vhigh = 1.5;              // supply range of the fit, V
    parameter real g0 = 60e-6, g1 = 0, g2 = 0;           // transconductance G, S
    parameter real gout0 = 0.8e-6, gout1 = 0, gout2 = 0; // differential output conductance, S
    parameter real gcm0 = 120e-6, gcm1 = 0, gcm2 = 0;    // common-mode output conductance per side, S
    parameter real vtrip0 = 0.53, vtrip1 = 0, vtrip2 = 0; // trip point of every inverter, V
    parameter real idd0 = 37e-6, idd1 = 0, idd2 = 0;     // supply current, A
    parameter real cin = 0.25e-12;                       // input capacitance per side, F
    parameter real cout = 0.26e-12;                      // output capacitance per side, F
    parameter real cm = 45e-15;                          // transcapacitance: G lags by cm/G, F
    parameter real a30 = 0, a21 = 0, a12 = 0, a03 = 0;   // third-order shape, 1/V^2
    parameter real a05 = 0;                              // fifth-order output term, 1/V^4

    real supply, dv, g, gout, gcm, vtrip, idd, vd, vo, vic, voc, id, ic;

    analog begin
        // the fits hold inside their range only, and the supply current falls to zero with vreg
        supply = V(vreg, vss);
        dv = min(max(supply, vlow), vhigh) - vfit;
        g = g0 + g1*dv + g2*dv*dv;
        gout = gout0 + gout1*dv + gout2*dv*dv;
        gcm = gcm0 + gcm1*dv + gcm2*dv*dv;
        vtrip = vtrip0 + vtrip1*dv + vtrip2*dv*dv;
        idd = (idd0 + idd1*dv + idd2*dv*dv)*min(max(supply/vlow, 0), 1);

        vd = V(inp, inn);
        vo = V(outp, outn);
        vic = (V(inp, vss) + V(inn, vss))/2 - vtrip;
        voc = (V(outp, vss) + V(outn, vss))/2 - vtrip;

        // differential current pushed into outp and drawn from outn
        id = g*(vd + a30*vd*vd*vd + a21*vd*vd*vo + a12*vd*vo*vo + a03*vo*vo*vo + a05*vo*vo*vo*vo*vo)
             - gout*vo - cm*ddt(vd);

        // common-mode current into each output: each input inverter has a gm of 2G and inverts
        // the input common mode, and the output inverters hold the output common mode at the trip
        ic = -2*g*vic - gcm*voc;

        I(vss, outp) <+ id + ic;
        I(vss, outn) <+ -id + ic;

        I(inp, vss) <+ cin*ddt(V(inp, vss));
        I(inn, vss) <+ cin*ddt(V(inn, vss));
        I(outp, vss) <+ cout*ddt(V(outp, vss));
        I(outn, vss) <+ cout*ddt(V(outn, vss));

        I(vreg, vss) <+ idd;
    end
endmodule
