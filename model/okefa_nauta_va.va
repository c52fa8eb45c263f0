`include "disciplines.vams"

module okefa_nauta_va(inp, inn, outp, outn, vreg, vss);
    inout inp, inn, outp, outn, vreg, vss;
    electrical inp, inn, outp, outn, vreg, vss;

    // each figure p = p0 + p1 dv + p2 dv^2, with dv = vreg - vfit
    parameter real vfit = 1.15;
    parameter real vlow = 0.9, vhigh = 1.5;
    parameter real g0 = 60e-6, g1 = 0, g2 = 0;
    parameter real gout0 = 0.8e-6, gout1 = 0, gout2 = 0;
    parameter real gcm0 = 120e-6, gcm1 = 0, gcm2 = 0;
    parameter real vtrip0 = 0.53, vtrip1 = 0, vtrip2 = 0;
    parameter real idd0 = 37e-6, idd1 = 0, idd2 = 0;
    parameter real cin = 0.25e-12, cout = 0.26e-12;
    parameter real cm = 45e-15;

    // large-signal shape, relative to g
    parameter real a30 = 0, a21 = 0, a12 = 0, a03 = 0, a05 = 0;

    real supply, dv, g, gout, gcm, vtrip, idd, vd, vo, vic, voc, id, ic;

    analog begin
        // the fits hold inside their supply range only, and the supply current falls to zero with vreg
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

        // differential current into outp and out of outn, lagging by cm/g
        id = g*(vd + a30*vd*vd*vd + a21*vd*vd*vo + a12*vd*vo*vo + a03*vo*vo*vo + a05*vo*vo*vo*vo*vo)
             - gout*vo - cm*ddt(vd);

        // common mode: each input inverter has a gm of 2g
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
