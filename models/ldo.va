`include "constants.vams"
`include "disciplines.vams"

module ldo_model(VDD, VSS, VREF, VOUT, pg);
    inout VDD, VSS, VREF, VOUT, pg;
    electrical VDD, VSS, VREF, VOUT, pg;
    electrical v1, vdamp, xdown, xup, fade;

    // STAGE 1
    parameter real itail = 4e-6 from (0:inf);        // tail current
    parameter real vs1 = 0.05 from (0:inf);          // tanh input scale
    parameter real vos1 = 0;                         // input offset, VOUT - VREF at V1 = 0
    parameter real r1 = 1e6 from (0:inf);            // output resistance
    parameter real c1 = 1e-13 from (0:inf);          // output capacitance

    // DEAD ZONE AND NEAR-TARGET DRIVE
    parameter real edge_down = -0.02;                // V1 below which MN3 pulls PG down
    parameter real edge_up = 0.02;                   // V1 above which MP3 pulls PG up
    parameter real edge_width = 0.005 from (0:inf);
    parameter real down_ratio = 100 from (0:inf);    // sense current over pull-down limit
    parameter real down_cap = 56e-9 from (0:inf);
    parameter real up_ratio = 100 from (0:inf);
    parameter real up_cap = 61e-9 from (0:inf);

    // LOAD SENSE
    parameter real sense_ratio = 300 from (0:inf);   // pass current over sense current
    parameter real sense_floor = 2e-8 from [0:inf);
    parameter real sense_slope = 0.05 from (0:inf);  // diode volts per e-fold of current
    parameter real sense_cap = 5e-13 from (0:inf);

    // BOOSTS
    parameter real boost_down_trip = 0.875;          // VOUT that starts the pull-down boost
    parameter real boost_down_width = 0.005 from (0:inf);
    parameter real boost_down_delay = 3e-9 from (0:inf);
    parameter real boost_down_release = 3e-9 from (0:inf);
    parameter real boost_down_current = 1e-4 from [0:inf);
    parameter real boost_down_knee = 0.1 from (0:inf);   // PG below which the boost device leaves saturation
    parameter real boost_down_floor = 5e-7 from [0:inf); // left at heavy load
    parameter real fade_current = 1e-5 from (0:inf);     // sense current that halves the pull-down boost
    parameter real fade_power = 2 from (0:inf);
    parameter real fade_delay = 5e-8 from (0:inf);
    parameter real boost_up_trip = 0.945;
    parameter real boost_up_width = 0.005 from (0:inf);
    parameter real boost_up_delay = 3e-9 from (0:inf);
    parameter real boost_up_release = 3e-9 from (0:inf);
    parameter real boost_up_current = 1e-5 from [0:inf);

    // PG CLAMP
    parameter real clamp_vsg = 0.35 from (0:inf);    // VSG of the pass device at which pull-up stops
    parameter real clamp_width = 0.01 from (0:inf);

    // PASS DEVICE
    parameter real pass_is = 1e-2 from (0:inf);      // EKV specific current
    parameter real pass_vt = 0.35;
    parameter real pass_n = 1.3 from (0:inf);
    parameter real pass_theta = 0.5 from [0:inf);    // mobility reduction, 1/V
    parameter real pass_lambda = 0.5 from [0:inf);   // output conductance, 1/V
    parameter real pass_cgs = 3e-12 from (0:inf);    // PG to VDD, with the core's PG node
    parameter real pass_cgd = 1e-12 from [0:inf);    // PG to VOUT
    parameter real pass_cdb = 1e-12 from [0:inf);    // VOUT to VDD

    // OUTPUT
    parameter real cout = 5e-11 from (0:inf);
    parameter real rate_cap = 0 from [0:inf);        // rate term, VOUT to PG

    analog function real softplus;
        input x;
        real x;
        softplus = x > 0 ? x + ln(1 + exp(-x)) : ln(1 + exp(x));
    endfunction

    analog function real step;
        input x;
        real x;
        step = x > 0 ? 1 / (1 + exp(-x)) : exp(x) / (1 + exp(x));
    endfunction

    real ut, vsg, vsd, forward, reverse, ipass;
    real error, isense, diode, idown, iup, boost_down, boost_up, clamp, knee, fade_state;
    real tau_down, tau_up;

    analog begin
        ut = $vt;

        // PASS DEVICE
        vsg = V(VDD, pg);
        vsd = V(VDD, VOUT);
        forward = softplus((vsg - pass_vt) / (2 * pass_n * ut));
        reverse = softplus((vsg - pass_vt - pass_n * vsd) / (2 * pass_n * ut));
        ipass = pass_is * (forward * forward - reverse * reverse) * (1 + pass_lambda * vsd)
                / (1 + pass_theta * 2 * pass_n * ut * forward);
        I(VDD, VOUT) <+ ipass;
        I(VDD, pg) <+ pass_cgs * ddt(V(VDD, pg));
        I(VOUT, pg) <+ pass_cgd * ddt(V(VOUT, pg));
        I(VDD, VOUT) <+ pass_cdb * ddt(V(VDD, VOUT));
        I(VOUT, VSS) <+ cout * ddt(V(VOUT, VSS));

        // RATE TERM
        I(VOUT, pg) <+ rate_cap * ddt(V(VOUT, pg));

        // STAGE 1
        error = V(VOUT, VREF) - vos1;
        I(v1, VSS) <+ -itail * tanh(error / vs1) + V(v1, VSS) / r1 + c1 * ddt(V(v1, VSS));

        // LOAD SENSE
        // VDAMP is the sense diode, whose current follows the pass current through sense_cap.
        // Each internal node holds its distance from rest, so a run from every node at 0 V
        // starts settled once VOUT and PG are set.
        isense = ipass / sense_ratio + sense_floor;
        diode = isense * limexp(V(vdamp, VSS) / sense_slope);
        I(vdamp, VSS) <+ diode - isense + sense_cap * ddt(V(vdamp, VSS) + sense_slope * ln(isense));

        // NEAR-TARGET DRIVE
        // Each limit follows the sense current up to its cap.
        idown = 1 / (down_ratio / diode + 1 / down_cap);
        iup = 1 / (up_ratio / diode + 1 / up_cap);
        clamp = step((vsg - clamp_vsg) / clamp_width);
        I(pg, VSS) <+ idown * step((edge_down - V(v1, VSS)) / edge_width);
        I(VDD, pg) <+ clamp * iup * step((V(v1, VSS) - edge_up) / edge_width);

        // BOOSTS
        // Each comparator sees VOUT through a lag, one time constant as it decides and another
        // as it lets go. The pull-down boost fades as the sense current rises, through a lag on
        // the log of that current, as the fade gate follows the sense copy's VSG through its RC.
        tau_down = V(xdown, VSS) > 0 ? boost_down_delay : boost_down_release;
        tau_up = V(xup, VSS) < 0 ? boost_up_delay : boost_up_release;
        I(xdown, VSS) <+ V(xdown, VSS) + tau_down * ddt(V(xdown, VSS) + V(VOUT, VSS));
        I(xup, VSS) <+ V(xup, VSS) + tau_up * ddt(V(xup, VSS) + V(VOUT, VSS));
        I(fade, VSS) <+ V(fade, VSS) + fade_delay * ddt(V(fade, VSS) + ln(diode / fade_current));
        knee = 1 - limexp(-V(pg, VSS) / boost_down_knee);
        fade_state = fade_power * (ln(diode / fade_current) + V(fade, VSS));
        boost_down = knee * (boost_down_floor + boost_down_current / (1 + limexp(fade_state)))
                     * step((boost_down_trip - V(VOUT, VSS) - V(xdown, VSS)) / boost_down_width);
        boost_up = clamp * boost_up_current * step((V(VOUT, VSS) + V(xup, VSS) - boost_up_trip) / boost_up_width);
        I(pg, VSS) <+ boost_down;
        I(VDD, pg) <+ boost_up;
    end
endmodule
