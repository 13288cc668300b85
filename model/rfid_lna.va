// rfid_lna: lna_core and tank_bank at 920 MHz, with parameters fitted at each corner by the model bench
`include "disciplines.vams"

module rfid_lna(vdd, vss, rfin, ls, ld, rfout);
    inout vdd, vss, rfin, ls, ld, rfout;
    electrical vdd, vss, rfin, ls, ld, rfout;
    electrical g, lag, ldc;

    // input network
    parameter real cin = 11.5e-12 from (0:inf);
    parameter real ct = 1.28e-12 from (0:inf);
    parameter real cgp = 0.19e-12 from [0:inf);
    parameter real gg = 0.12e-3 from (0:inf);

    // M1 and the cascode
    parameter real gm1 = 20.8e-3 from (0:inf);
    parameter real gm2 = 19.7e-3;
    parameter real gm3 = -0.108;
    parameter real tau = 22e-12 from [0:inf);

    // drain node terms, in v_gs and the swing x at ld
    parameter real gvx = 0.77e-3;
    parameter real gvvx = 3.4e-3;
    parameter real gvxx = -0.095e-3;
    parameter real gxx = -12e-6;
    parameter real gxxx = 8e-6;
    parameter real tdc = 10e-6 from (0:inf);
    parameter real xmax = 0.25 from (0:inf);
    parameter real alpha = 1.0 from (0:inf);

    // tank at ld
    parameter real c0 = 2.98e-12 from (0:inf);
    parameter real cu = 71e-15 from [0:inf);
    parameter real g0 = 0.17e-3 from [0:inf);
    parameter real gu = 5e-6 from [0:inf);
    parameter integer code = 7 from [0:15];

    // output coupling
    parameter real cout = 3.8e-12 from (0:inf);
    parameter real cpo = 32e-15 from [0:inf);

    real vgs, x, id;

    analog begin
        // Cin to the gate, Ct to the source, the gate's shunt to vss
        I(rfin, g) <+ cin * ddt(V(rfin, g));
        I(g, ls) <+ ct * ddt(V(g, ls));
        I(g, vss) <+ gg * V(g, vss) + cgp * ddt(V(g, vss));

        // M1's channel follows v_gs after a transit delay
        I(lag) <+ V(lag) - V(g, ls) + tau * ddt(V(lag));
        vgs = V(lag);

        // The swing at ld is taken about its own DC level, which ldc follows with a 16 kHz lag, so the
        // model's bias drop across Ld can differ from the transistors' without shifting the drain terms.
        // It is limited softly to the fitted window, because the polynomial runs away beyond it when the
        // compression sweep drives ld by volts.
        I(ldc) <+ V(ldc) - V(ld, vdd) + tdc * ddt(V(ldc));
        x = xmax * tanh((V(ld, vdd) - V(ldc)) / xmax);

        // M1 into ls, and alpha times it drawn from ld through the cascode
        // alpha is the drain's current over the source's at 920 MHz, and fits within a few percent of 1.
        id = gm1 * vgs + gm2 * vgs * vgs + gm3 * vgs * vgs * vgs
             + gvx * vgs * x + gvvx * vgs * vgs * x + gvxx * vgs * x * x + gxx * x * x + gxxx * x * x * x;
        I(ld, ls) <+ alpha * id;
        I(vss, ls) <+ (1 - alpha) * id;

        // tank: fixed part and code units
        I(ld, vss) <+ (g0 + code * gu) * V(ld, vss) + (c0 + code * cu) * ddt(V(ld, vss));

        // Cout into the mixer, and the rfout parasitic
        I(ld, rfout) <+ cout * ddt(V(ld, rfout));
        I(rfout, vss) <+ cpo * ddt(V(rfout, vss));
    end
endmodule
