// meerkat_opamp: behavioural model of the macro, parameters per mode from its own runs

`include "disciplines.vams"
`include "constants.vams"

module meerkat_opamp(INP, INN, OUT, EN, MODE, IBIAS, VDD, VSS);
    inout INP, INN, OUT, EN, MODE, IBIAS, VDD, VSS;
    electrical INP, INN, OUT, EN, MODE, IBIAS, VDD, VSS;
    electrical x, lead, lag, pair_a, pair_b, awake;

    // fast mode
    parameter real a0_fast = 3e5 from (1:inf);             // DC loop gain at rload_fit
    parameter real gbw_fast = 8e6 from (0:inf);            // Hz
    parameter real gmo_fast = 4e-3 from (0:inf);           // S
    parameter real fz_fast = 2.4e6 from (0:inf);           // doublet zero, Hz
    parameter real fp_fast = 2.3e6 from (0:inf);           // doublet pole, Hz
    parameter real f3_fast = 20e6 from (0:inf);            // pole above the crossing, Hz
    parameter real fx_fast = 20e6 from (0:inf);            // its zero, Hz
    parameter real fn_fast = 50e6 from (0:inf);            // pole pair above the crossing, Hz
    parameter real q_fast = 1 from (0:inf);
    parameter real slew_up_fast = 5e6 from (0:inf);        // V/s
    parameter real slew_down_fast = 5e6 from (0:inf);      // V/s
    parameter real headroom_high_fast = 0.01 from [0:inf); // V
    parameter real headroom_low_fast = 0.01 from [0:inf);  // V
    parameter real iq_fast = 400e-6 from [0:inf);          // A

    // slow mode
    parameter real a0_slow = 3e4 from (1:inf);
    parameter real gbw_slow = 4e5 from (0:inf);
    parameter real gmo_slow = 4e-4 from (0:inf);
    parameter real fz_slow = 1e9 from (0:inf);
    parameter real fp_slow = 1e9 from (0:inf);
    parameter real f3_slow = 2e6 from (0:inf);
    parameter real fx_slow = 2e6 from (0:inf);
    parameter real fn_slow = 5e6 from (0:inf);
    parameter real q_slow = 1 from (0:inf);
    parameter real slew_up_slow = 2e5 from (0:inf);
    parameter real slew_down_slow = 2e5 from (0:inf);
    parameter real headroom_high_slow = 0.01 from [0:inf);
    parameter real headroom_low_slow = 0.01 from [0:inf);
    parameter real iq_slow = 40e-6 from [0:inf);

    // both modes
    parameter real rload_fit = 10e3 from (0:inf);          // load of the runs behind a0 and headroom
    parameter real tau_on = 300e-9 from (0:inf);           // s
    parameter real ipd = 20e-9 from [0:inf);               // A
    parameter real ilimit = 10e-3 from (0:inf);            // A
    parameter real iclass = 1e-6 from (0:inf);             // A
    parameter real rbias = 160e3 from (0:inf);             // Ohm
    parameter real knee = 10e-3 from (0:inf);              // V

    real fast, slow, on_target, enable, vdd, vmid;
    real a0, gbw, gmo, fz, fp, f3, fx, fn, q, slew_up, slew_down, headroom_high, headroom_low, iq;
    real stage_gain, tau1, vid, limit, doublet_out, lag_out, target, high, low, io, isource, isink;

    analog function real softplus;
        input u, k;
        real u, k;
        begin
            if (u > 40 * k)
                softplus = u;
            else
                softplus = k * ln(1 + exp(u / k));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vmid = 0.5 * (V(VDD) + V(VSS));

        // MODE blends the two parameter sets
        fast = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * vdd) / 0.05));
        slow = 1 - fast;
        a0 = fast * a0_fast + slow * a0_slow;
        gbw = fast * gbw_fast + slow * gbw_slow;
        gmo = fast * gmo_fast + slow * gmo_slow;
        fz = fast * fz_fast + slow * fz_slow;
        fp = fast * fp_fast + slow * fp_slow;
        f3 = fast * f3_fast + slow * f3_slow;
        fn = fast * fn_fast + slow * fn_slow;
        q = fast * q_fast + slow * q_slow;
        fx = fast * fx_fast + slow * fx_slow;
        slew_up = fast * slew_up_fast + slow * slew_up_slow;
        slew_down = fast * slew_down_fast + slow * slew_down_slow;
        headroom_high = fast * headroom_high_fast + slow * headroom_high_slow;
        headroom_low = fast * headroom_low_fast + slow * headroom_low_slow;
        iq = fast * iq_fast + slow * iq_slow;

        // first-order enable
        on_target = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / 0.05));
        I(awake) <+ V(awake) - on_target + tau_on * ddt(V(awake));
        enable = min(max(V(awake), 0), 1);

        // Dominant pole at x. The input is a tanh with its linear range chosen so that OUT,
        // which follows x scaled by the output stage's gain into the rated load, moves at most
        // at the slew rate of each direction.
        stage_gain = gmo * rload_fit / (1 + gmo * rload_fit);
        tau1 = a0 / (`M_TWO_PI * gbw);
        vid = V(INP, INN);
        limit = (vid > 0 ? slew_up : slew_down) * tau1 / a0;
        I(x) <+ V(x) - enable * a0 / stage_gain * limit * tanh(vid / limit) + tau1 * ddt(V(x));

        // x stays inside half the supply, so it does not wind up in overload
        I(x) <+ 1e3 * (softplus(V(x) - 0.5 * vdd, knee) - softplus(-0.5 * vdd - V(x), knee));

        // doublet: a lowpass of x at fp, and x weighted so that the zero falls at fz
        I(lead) <+ V(lead) - V(x) + ddt(V(lead)) / (`M_TWO_PI * fp);
        doublet_out = fp / fz * V(x) + (1 - fp / fz) * V(lead);

        // above the crossing: a pole at f3 with a zero at fx, in the doublet's form
        I(lag) <+ V(lag) - doublet_out + ddt(V(lag)) / (`M_TWO_PI * f3);
        lag_out = f3 / fx * doublet_out + (1 - f3 / fx) * V(lag);

        // and a pole pair, with pair_b the slope of pair_a over the pair's frequency
        I(pair_a) <+ ddt(V(pair_a)) / (`M_TWO_PI * fn) - V(pair_b);
        I(pair_b) <+ ddt(V(pair_b)) / (`M_TWO_PI * fn) - (lag_out - V(pair_a) - V(pair_b) / q);

        // Soft limits at the measured headroom. The target sits above OUT by the load current
        // over gmo, so at the rated load OUT stops exactly at the headroom measured there.
        high = V(VDD) - headroom_high + (0.5 * vdd - headroom_high) / (rload_fit * gmo);
        low = V(VSS) + headroom_low - (0.5 * vdd - headroom_low) / (rload_fit * gmo);
        target = vmid + V(pair_a);
        target = target - softplus(target - high, knee) + softplus(low - target, knee);

        // Output transconductance into whatever load the bench connects, so the second pole
        // moves with the load. Both devices carry iclass / 2 at rest.
        io = ilimit * tanh(gmo * (target - V(OUT)) / ilimit);
        isource = 0.5 * (io + sqrt(io * io + iclass * iclass));
        isink = isource - io;
        I(VDD, OUT) <+ enable * isource;
        I(OUT, VSS) <+ enable * isink;

        // supply and bias pin
        I(VDD, VSS) <+ enable * iq + (1 - enable) * ipd;
        I(IBIAS, VSS) <+ enable * V(IBIAS, VSS) / rbias;
    end
endmodule
