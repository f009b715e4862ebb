`include "constants.vams"
`include "disciplines.vams"

module smooth_switch(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    // channel
    parameter real vth = 0.8;
    parameter real vsub = 0.08 from (0:inf);
    parameter real kon = 0.1 from [0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real gamma = 1.0 from (0:inf);
    parameter real asat = 1.0 from (0:inf);
    parameter real vc = 1e3 from (0:inf);
    parameter real clm = 0.0 from [0:inf);

    // drain junction and fixed drain charge
    parameter real cds = 0.0 from [0:inf);
    parameter real cj = 0.0 from [0:inf);
    parameter real vj = 0.8 from (0:inf);
    parameter real mj = 0.4 from (0:0.95];
    parameter real fc = 0.5 from (0:0.95];
    parameter real is = 1e-15 from [0:inf);
    parameter real nj = 1.0 from (0:inf);

    // gate charge, a gate-source and a gate-drain part
    parameter real cgs0 = 0.0 from [0:inf);
    parameter real cgs1 = 0.0 from [0:inf);
    parameter real vgs1 = 1.0;
    parameter real wgs = 0.2 from (0:inf);
    parameter real cgd0 = 0.0 from [0:inf);
    parameter real cgd1 = 0.0 from [0:inf);
    parameter real vgd1 = 1.0;
    parameter real wgd = 0.2 from (0:inf);
    parameter real kgd = 1.0 from (0:inf);

    // softplus written so that exp never overflows
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    real vds, vgs, vgd, vlow, vov, gch, vdsat, ich;
    real vf, qj, cf, ids_diode, qgs, qgd;

    analog begin
        vds = V(d, s);
        vgs = V(g, s);
        vgd = V(g, d);

        // channel, symmetric in drain and source
        vlow = 0.5 * (V(d) + V(s) - sqrt(vds * vds + 1e-4));
        vov = vsub * softplus((V(g) - vlow - vth) / vsub);
        gch = kon * pow(vov, gamma) / (1 + theta * vov);
        vdsat = asat * vov / (1 + vov / vc) + 1e-3;
        ich = gch * vdsat * tanh(vds / vdsat) * (1 + clm * sqrt(vds * vds + 1e-4));

        // drain junction, linear in forward bias below -fc*vj as in spice
        vf = -fc * vj;
        if (vds > vf)
            qj = cj * vj / (1 - mj) * (pow(1 + vds / vj, 1 - mj) - 1);
        else begin
            cf = cj * pow(1 - fc, -mj);
            qj = cj * vj / (1 - mj) * (pow(1 - fc, 1 - mj) - 1)
                + cf * (vds - vf)
                - 0.5 * cf * mj / (vj * (1 - fc)) * (vds - vf) * (vds - vf);
        end
        ids_diode = -is * (limexp(-vds / (nj * $vt)) - 1);

        // gate charge
        qgs = cgs0 * vgs + cgs1 * wgs * softplus((vgs - vgs1) / wgs);
        // the channel reaches the drain while vds is under about vov / kgd
        qgd = cgd0 * vgd + cgd1 * wgd * softplus((vgs - kgd * vds - vgd1) / wgd);

        I(d, s) <+ ich + ids_diode + ddt(cds * vds + qj);
        I(g, s) <+ ddt(qgs);
        I(g, d) <+ ddt(qgd);
    end
endmodule
