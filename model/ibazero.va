// ibazero two-stage Miller macromodel

`include "constants.vams"
`include "disciplines.vams"

module ibazero_va(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical n1, nz, lag;

    // operating point
    parameter real vid0 = 0.0;                 // V(inp) - V(inn), V
    parameter real vn10 = 0.9 from (0:inf);    // V(n1), V
    parameter real vout0 = 1.2 from (0:inf);   // V(out), V
    parameter real iout0 = 12e-6;              // output current into the load, A
    parameter real idd0 = 80e-6 from [0:inf);  // supply current besides M7, A

    // first stage
    parameter real gm1 = 200e-6 from (0:inf);      // pair transconductance, S
    parameter real go1 = 0.2e-6 from (0:inf);      // output conductance at n1, S
    parameter real c1 = 0.3e-12 from [0:inf);      // n1 to ground, F
    parameter real itail = 25e-6 from (0:inf);     // tail current, the slew limit, A
    parameter real vsat4 = 0.15 from (0:inf);      // n1 where the mirror leaves saturation, V
    parameter real fpair = 100e6 from (0:inf);     // all-pass corner of the pair's excess phase, Hz

    // nulling resistor and compensation
    parameter real rz = 8e3 from (0:inf);          // M8 in triode, Ohm
    parameter real i8sat = 40e-6 from (0:inf);     // M8 with n1 pulled low, A
    parameter real cc = 4.5e-12 from (0:inf);      // nz to out, F
    parameter real c1z = 0 from [0:inf);           // n1 to nz, F
    parameter real cnz = 0 from [0:inf);           // nz to ground, F

    // second stage
    parameter real gm6 = 0.75e-3 from (0:inf);     // S
    parameter real go2 = 10e-6 from (0:inf);       // output conductance without the load, S
    parameter real c1o = 0 from [0:inf);           // n1 to out, F
    parameter real cout = 0.3e-12 from [0:inf);    // out to ground without the load, F
    parameter real isource = 170e-6 from (0:inf);  // largest current into the load, A
    parameter real isink = 1e-3 from (0:inf);      // largest current out of the load, A

    real vid, t1, i2, i4, i6, i7, i6q, i8;
    real vov8, beta8, pinch8, vov6, beta6, vt6, square6;

    // share of the saturated current that a square-law channel carries in triode
    analog function real triode;
        input v, vsat;
        real v, vsat;
        begin
            if (v >= vsat)
                triode = 1;
            else
                triode = 1 - pow(1 - v/vsat, 2);
        end
    endfunction

    // smooth turn-on of a square-law channel
    analog function real overdrive;
        input v;
        real v;
        begin
            overdrive = 0.02*ln(1 + exp(v/0.02));
        end
    endfunction

    analog begin
        // excess phase of the pair, tail node and mirror, as a first-order all-pass
        // The pair's transadmittance keeps its magnitude well past the loop's crossover while its
        // phase turns, so an all-pass fits it where a single pole would cut the unity-gain frequency.
        vid = V(inp, inn) - vid0;
        I(lag, vss) <+ V(lag, vss) - vid;
        I(lag, vss) <+ ddt(V(lag, vss))/(2*`M_PI*fpair);

        // first stage, M2 into n1 and the mirror of M1 out of it
        t1 = tanh(gm1*(2*V(lag, vss) - vid)/itail);
        i2 = 0.5*itail*(1 - t1);
        i4 = 0.5*itail*(1 + t1)*triode(V(n1, vss), vsat4);
        I(n1, vss) <+ i4 - i2 + go1*(V(n1, vss) - vn10);
        I(n1, vss) <+ ddt(c1*V(n1, vss));

        // M8 as a square-law PMOS with its gate fixed, forward from nz minus reverse from n1
        vov8 = 2*i8sat*rz;
        beta8 = 1/(rz*vov8);
        pinch8 = vn10 - vov8;
        i8 = 0.5*beta8*(pow(overdrive(V(nz, vss) - pinch8), 2) - pow(overdrive(V(n1, vss) - pinch8), 2));
        I(nz, n1) <+ i8;

        // Keep nz defined at the start of an operating point, where both channel terms are off
        I(nz, n1) <+ 1e-9*V(nz, n1);
        I(n1, nz) <+ ddt(c1z*V(n1, nz));
        I(nz, out) <+ ddt(cc*V(nz, out));
        I(nz, vss) <+ ddt(cnz*V(nz, vss));

        // second stage, square-law M6 up to its largest current against the M7 source
        i6q = isource - iout0;
        vov6 = 2*i6q/gm6;
        beta6 = gm6/vov6;
        vt6 = vn10 - vov6;
        square6 = 0.5*beta6*pow(overdrive(V(n1, vss) - vt6), 2);
        i6 = square6/pow(1 + pow(square6/(isource + isink), 4), 0.25);
        i7 = isource - go2*(V(out, vss) - vout0);
        I(vdd, out) <+ i7;
        I(out, vss) <+ i6;
        I(n1, out) <+ ddt(c1o*V(n1, out));
        I(out, vss) <+ ddt(cout*V(out, vss));

        // bias and first stage supply
        I(vdd, vss) <+ idd0;
    end
endmodule
