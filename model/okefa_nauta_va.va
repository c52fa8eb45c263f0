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

    // large-signal shape, relative to g, fitted for differential voltages up to vshape
    parameter real a30 = 0, a21 = 0, a12 = 0, a03 = 0;
    parameter real a50 = 0, a41 = 0, a32 = 0, a23 = 0, a14 = 0, a05 = 0;
    parameter real a70 = 0, a61 = 0, a52 = 0, a43 = 0, a34 = 0, a25 = 0, a16 = 0, a07 = 0;
    parameter real vshape = 1;

    // even terms of the supply current, relative to g: vreg ripples with the signal through the
    // regulator's output impedance and moves the g of every cell
    parameter real s20 = 0, s11 = 0, s02 = 0;
    parameter real s40 = 0, s31 = 0, s22 = 0, s13 = 0, s04 = 0;
    parameter real s60 = 0, s51 = 0, s42 = 0, s33 = 0, s24 = 0, s15 = 0, s06 = 0;

    real supply, dv, g, gout, gcm, vtrip, idd, vd, vo, x, y, x2, y2, shape, even, vic, voc, id, ic;

    analog begin
        // the fits hold inside their supply range only, and the supply current falls to zero with vreg
        supply = V(vreg, vss);
        dv = min(max(supply, vlow), vhigh) - vfit;
        g = g0 + g1*dv + g2*dv*dv;
        gout = gout0 + gout1*dv + gout2*dv*dv;
        gcm = gcm0 + gcm1*dv + gcm2*dv*dv;
        vtrip = vtrip0 + vtrip1*dv + vtrip2*dv*dv;

        vd = V(inp, inn);
        vo = V(outp, outn);
        // the currents are held at the edge of the fitted range beyond it, as the inverters run out of supply
        x = min(max(vd, -vshape), vshape);
        y = min(max(vo, -vshape), vshape);
        x2 = x*x;
        y2 = y*y;
        shape = a30*x2*x + a21*x2*y + a12*x*y2 + a03*y2*y
                + a50*x2*x2*x + a41*x2*x2*y + a32*x2*x*y2 + a23*x2*y2*y + a14*x*y2*y2 + a05*y2*y2*y
                + a70*x2*x2*x2*x + a61*x2*x2*x2*y + a52*x2*x2*x*y2 + a43*x2*x2*y2*y
                + a34*x2*x*y2*y2 + a25*x2*y2*y2*y + a16*x*y2*y2*y2 + a07*y2*y2*y2*y;

        even = s20*x2 + s11*x*y + s02*y2
               + s40*x2*x2 + s31*x2*x*y + s22*x2*y2 + s13*x*y2*y + s04*y2*y2
               + s60*x2*x2*x2 + s51*x2*x2*x*y + s42*x2*x2*y2 + s33*x2*x*y2*y + s24*x2*y2*y2
               + s15*x*y2*y2*y + s06*y2*y2*y2;
        idd = (idd0 + idd1*dv + idd2*dv*dv + g*even)*min(max(supply/vlow, 0), 1);

        vic = (V(inp, vss) + V(inn, vss))/2 - vtrip;
        voc = (V(outp, vss) + V(outn, vss))/2 - vtrip;

        // differential current into outp and out of outn, lagging by cm/g
        id = g*(x + shape) - gout*y - cm*ddt(vd);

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
