`include "constants.vams"
`include "disciplines.vams"

module okefa_tia_va(inp, inn, outp, outn, vcm, range, vss);
    inout inp, inn, outp, outn, vcm, range, vss;
    electrical inp, inn, outp, outn, vcm, range, vss;
    electrical x;

    parameter real vswitch = 0.6;
    parameter real rt_high = 11e3, rt_low = 1.1e3;
    parameter real fp_high = 100e6, fp_low = 60e6;
    parameter real rin_high = 80, rin_low = 55;
    parameter real ilim_high = 100e-6, ilim_low = 85e-6;
    parameter real sharp_high = 8, sharp_low = 8;
    parameter real rout = 28;

    // third-order terms of the output, fitted to a two-tone at 7 and 12 MHz from the mixer's resistance:
    // one static, one on the error that the loop leaves at high frequency, which the first stage distorts
    parameter real b3_high = 0, b3_low = 0, k3_high = 0, k3_low = 0;

    real rt, fp, rin, ilim, sharp, b3, k3, iin, limited, error, out;

    analog begin
        if (V(range, vss) > vswitch) begin
            rt = rt_high; fp = fp_high; rin = rin_high; ilim = ilim_high; sharp = sharp_high;
            b3 = b3_high; k3 = k3_high;
        end else begin
            rt = rt_low; fp = fp_low; rin = rin_low; ilim = ilim_low; sharp = sharp_low;
            b3 = b3_low; k3 = k3_low;
        end

        iin = V(inp, inn)/rin;
        I(inp, inn) <+ iin;

        // the feedback resistors hold the input common mode at the output one, vcm
        I(inp, vss) <+ (V(inp, vss) + V(inn, vss) - 2*V(vcm, vss))/rt_high;
        I(inn, vss) <+ (V(inp, vss) + V(inn, vss) - 2*V(vcm, vss))/rt_high;

        // the output stage stops following at an input of ilim
        limited = iin/pow(1 + pow(abs(iin/ilim), sharp), 1/sharp);

        // dominant pole: V(x) (1 + s/(2 pi fp)) = rt limited
        I(x, vss) <+ V(x, vss) - rt*limited;
        I(x, vss) <+ ddt(V(x, vss))/(2*`M_PI*fp);

        // the error is V(x) s/(2 pi fp), a quarter turn ahead of the output
        error = rt*limited - V(x, vss);
        out = V(x, vss) + b3*V(x, vss)*V(x, vss)*V(x, vss) + k3*error*error*error;

        I(outp, vss) <+ (V(outp, vss) - V(vcm, vss) - out/2)/rout;
        I(outn, vss) <+ (V(outn, vss) - V(vcm, vss) + out/2)/rout;
    end
endmodule
