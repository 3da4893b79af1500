`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical pad, mid, tail, res, core;

    // input: lp parallel to cp at the pad, then rs, ls and cs in series to ground
    parameter real lp = 160p from (0:inf);
    parameter real cp = 70f from (0:inf);
    parameter real rs = 27 from (0:inf);
    parameter real ls = 240p from (0:inf);
    parameter real cs = 40f from (0:inf);

    // input-referred noise, V^2/Hz and A^2/Hz
    parameter real vn2 = 0 from [0:inf);
    parameter real in2 = 0 from [0:inf);

    // gain: gm on the voltage across cs, through a band-pass of unit peak
    parameter real gm = 0.2 from (0:inf);
    parameter real f0 = 60G from (0:inf);
    parameter real q = 3 from (0:inf);
    parameter real isat = 10m from (0:inf);

    // output: rout, lout and co in parallel, then cout in series to the pin
    parameter real rout = 70 from (0:inf);
    parameter real lout = 47p from (0:inf);
    parameter real co = 128f from (0:inf);
    parameter real cout = 100f from (0:inf);

    branch (pad, gnd) shunt;
    branch (mid, tail) series;
    branch (core, gnd) load;
    branch (res, gnd) tank;

    real w0;

    analog begin
        w0 = `M_TWO_PI * f0;

        // noise at the pin
        V(rfin, pad) <+ white_noise(vn2, "vn");
        I(pad, gnd) <+ white_noise(in2, "in");

        // input network
        V(shunt) <+ lp * ddt(I(shunt));
        I(pad, gnd) <+ cp * ddt(V(pad, gnd));
        I(pad, mid) <+ V(pad, mid) / rs;
        V(series) <+ ls * ddt(I(series));
        I(tail, gnd) <+ cs * ddt(V(tail, gnd));

        // band-pass: unit conductance, peak at f0
        I(gnd, res) <+ V(tail, gnd);
        I(res, gnd) <+ V(res, gnd) + q / w0 * ddt(V(res, gnd));
        V(tank) <+ 1 / (w0 * q) * ddt(I(tank));

        // compressing transconductance into the output tank
        I(core, gnd) <+ isat * tanh(gm * V(res, gnd) / isat);
        I(core, gnd) <+ V(core, gnd) / rout + co * ddt(V(core, gnd));
        V(load) <+ lout * ddt(I(load));
        I(core, rfout) <+ cout * ddt(V(core, rfout));
    end
endmodule
