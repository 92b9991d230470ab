// ibazero two-stage Miller macromodel

`include "constants.vams"
`include "disciplines.vams"

module ibazero_va(vdd, vss, inp, inn, out, pd, lp);
    inout vdd, vss, inp, inn, out;
    input pd, lp;
    electrical vdd, vss, inp, inn, out, pd, lp;
    electrical n1, nz, lag, mode, wake;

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

    // low-power twins, at about 0.31 of the bias current
    parameter real vid0_lp = 0.0;
    parameter real vn10_lp = 0.7 from (0:inf);
    parameter real vout0_lp = 1.2 from (0:inf);
    parameter real iout0_lp = 12e-6;
    parameter real idd0_lp = 25e-6 from [0:inf);
    parameter real gm1_lp = 70e-6 from (0:inf);
    parameter real go1_lp = 0.06e-6 from (0:inf);
    parameter real c1_lp = 0.3e-12 from [0:inf);
    parameter real itail_lp = 7.7e-6 from (0:inf);
    parameter real vsat4_lp = 0.1 from (0:inf);
    parameter real fpair_lp = 40e6 from (0:inf);
    parameter real rz_lp = 20e3 from (0:inf);
    parameter real i8sat_lp = 12e-6 from (0:inf);
    parameter real cc_lp = 4.5e-12 from (0:inf);
    parameter real c1z_lp = 0 from [0:inf);
    parameter real cnz_lp = 0 from [0:inf);
    parameter real gm6_lp = 0.3e-3 from (0:inf);
    parameter real go2_lp = 3e-6 from (0:inf);
    parameter real c1o_lp = 0 from [0:inf);
    parameter real cout_lp = 0.3e-12 from [0:inf);
    parameter real isource_lp = 53e-6 from (0:inf);
    parameter real isink_lp = 0.3e-3 from (0:inf);

    // mode changes, set against the schematic at tt and 10 pF
    parameter real tmode = 1e-6 from (0:inf);      // LP change, 10 to 90% in 2.2 tmode, s
    parameter real twake = 2.2e-6 from (0:inf);    // wake-up into the normal mode, 1.8 us to 0.1%, s
    parameter real twake_lp = 4e-6 from (0:inf);   // wake-up into LP, 3.5 us to 0.1%, s
    parameter real toff = 10e-9 from (0:inf);      // entry into power-down, s

    real vid, t1, i2, i4, i6, i7, i6q, i8;
    real vov8, beta8, pinch8, vov6, beta6, vt6, square6;
    real half, lp_high, pd_high, share, enable;
    real vid0_now, vn10_now, vout0_now, iout0_now, idd0_now;
    real gm1_now, go1_now, c1_now, itail_now, vsat4_now, fpair_now;
    real rz_now, i8sat_now, cc_now, c1z_now, cnz_now;
    real gm6_now, go2_now, c1o_now, cout_now, isource_now, isink_now;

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

    // smooth step from 0 to 1 across 0.1 V about its threshold, for PD, LP and the enable
    analog function real level;
        input v, threshold;
        real v, threshold;
        begin
            level = 0.5*(1 + tanh((v - threshold)/0.05));
        end
    endfunction

    // parameter between its normal and LP values
    analog function real blend;
        input normal, low_power, share;
        real normal, low_power, share;
        begin
            blend = normal + share*(low_power - normal);
        end
    endfunction

    analog begin
        // PD and LP against VDD/2
        half = 0.5*V(vdd, vss);
        lp_high = level(V(lp, vss), half);
        pd_high = level(V(pd, vss), half);

        // LP share, a unit node that follows LP with the time constant tmode
        // OpenVAF has no transition() or timer, so the mode changes through this RC state.
        I(mode, vss) <+ V(mode, vss) - lp_high;
        I(mode, vss) <+ ddt(tmode*V(mode, vss));
        share = V(mode, vss);

        // wake state, falling within toff on PD and rising with the wake-up time constant of the mode
        // Each time constant that moves sits in the conductance of its node and never inside
        // ddt(), where OpenVAF would add an implicit equation that stalls the first time step.
        I(wake, vss) <+ (V(wake, vss) - (1 - pd_high))*twake/(pd_high*toff + (1 - pd_high)*blend(twake, twake_lp, share));
        I(wake, vss) <+ ddt(twake*V(wake, vss));

        // enable at half the wake state, which holds the buffer off for 0.7 time constants
        // as the circuit's holds do while its bias ramps
        enable = level(V(wake, vss), 0.5);

        // parameters of the present mode
        vid0_now = blend(vid0, vid0_lp, share);
        vn10_now = blend(vn10, vn10_lp, share);
        vout0_now = blend(vout0, vout0_lp, share);
        iout0_now = blend(iout0, iout0_lp, share);
        idd0_now = blend(idd0, idd0_lp, share);
        gm1_now = blend(gm1, gm1_lp, share);
        go1_now = blend(go1, go1_lp, share);
        c1_now = blend(c1, c1_lp, share);
        itail_now = blend(itail, itail_lp, share);
        vsat4_now = blend(vsat4, vsat4_lp, share);
        fpair_now = blend(fpair, fpair_lp, share);
        rz_now = blend(rz, rz_lp, share);
        i8sat_now = blend(i8sat, i8sat_lp, share);
        cc_now = blend(cc, cc_lp, share);
        c1z_now = blend(c1z, c1z_lp, share);
        cnz_now = blend(cnz, cnz_lp, share);
        gm6_now = blend(gm6, gm6_lp, share);
        go2_now = blend(go2, go2_lp, share);
        c1o_now = blend(c1o, c1o_lp, share);
        cout_now = blend(cout, cout_lp, share);
        isource_now = blend(isource, isource_lp, share);
        isink_now = blend(isink, isink_lp, share);

        // excess phase of the pair, tail node and mirror, as a first-order all-pass
        // The pair's transadmittance keeps its magnitude well past the loop's crossover while its
        // phase turns, so an all-pass fits it where a single pole would cut the unity-gain frequency.
        // Its corner moves with the mode through the conductance, as the wake state's does.
        vid = V(inp, inn) - vid0_now;
        I(lag, vss) <+ (V(lag, vss) - vid)*fpair_now/fpair;
        I(lag, vss) <+ ddt(V(lag, vss))/(2*`M_PI*fpair);

        // first stage, M2 into n1 and the mirror of M1 out of it
        t1 = tanh(gm1_now*(2*V(lag, vss) - vid)/itail_now);
        i2 = 0.5*enable*itail_now*(1 - t1);
        i4 = 0.5*enable*itail_now*(1 + t1)*triode(V(n1, vss), vsat4_now);
        I(n1, vss) <+ i4 - i2 + enable*go1_now*(V(n1, vss) - vn10_now);
        I(n1, vss) <+ ddt(c1_now*V(n1, vss));

        // M8 as a square-law PMOS with its gate fixed, forward from nz minus reverse from n1
        vov8 = 2*i8sat_now*rz_now;
        beta8 = 1/(rz_now*vov8);
        pinch8 = vn10_now - vov8;
        i8 = 0.5*beta8*(pow(overdrive(V(nz, vss) - pinch8), 2) - pow(overdrive(V(n1, vss) - pinch8), 2));
        I(nz, n1) <+ enable*i8;

        // Keep nz defined at the start of an operating point, where both channel terms are off
        I(nz, n1) <+ 1e-9*V(nz, n1);
        I(n1, nz) <+ ddt(c1z_now*V(n1, nz));
        I(nz, out) <+ ddt(cc_now*V(nz, out));
        I(nz, vss) <+ ddt(cnz_now*V(nz, vss));

        // second stage, square-law M6 up to its largest current against the M7 source
        i6q = isource_now - iout0_now;
        vov6 = 2*i6q/gm6_now;
        beta6 = gm6_now/vov6;
        vt6 = vn10_now - vov6;
        square6 = 0.5*beta6*pow(overdrive(V(n1, vss) - vt6), 2);
        i6 = square6/pow(1 + pow(square6/(isource_now + isink_now), 4), 0.25);
        i7 = isource_now - go2_now*(V(out, vss) - vout0_now);
        I(vdd, out) <+ enable*i7;
        I(out, vss) <+ enable*i6;
        I(n1, out) <+ ddt(c1o_now*V(n1, out));
        I(out, vss) <+ ddt(cout_now*V(out, vss));

        // power-down switches, n1 to ground through 1 MOhm and nz to out through 10 kOhm
        // They follow PD itself, as the circuit's switches do, and not the slow enable, whose
        // remainder would pull Cc's charge through M8 into n1 all through the wake-up.
        I(n1, vss) <+ pd_high*1e-6*V(n1, vss);
        I(nz, out) <+ pd_high*1e-4*V(nz, out);

        // bias and first stage supply
        I(vdd, vss) <+ enable*idd0_now;
    end
endmodule
