// Behavioural model of the pewtank switch with its gate drive, for the trim and the sweeps.

`include "constants.vams"
`include "disciplines.vams"

module pt_switch_model(d, s);
    inout d, s;
    electrical d, s;
    electrical gate;

    // GATE DRIVE
    parameter real f0 = 2.4e9 from (0:inf);
    parameter real duty = 0.4 from (0:1);           // source above half height, share of the period
    parameter real rise = 30e-12 from (0:inf);      // source's rising edge, 0 to full height
    parameter real fall = 30e-12 from (0:inf);      // and its falling edge
    parameter real vdd = 1.8 from (0:inf);          // source height once started
    parameter real ramp = 20e-9 from [0:inf);       // source height 0 to vdd after t = 0
    parameter real rup = 4.5 from (0:inf);          // last driver stage's output resistance, pulling up
    parameter real rdown = 2.0 from (0:inf);        // and pulling down

    // CHANNEL
    parameter real vfit = 1.8 from (0:inf);         // gate level at which isat and ron hold
    parameter real vt = 0.8 from (0:inf);
    parameter real isat = 0.15 from (0:inf);        // current limit with the gate at vfit
    parameter real ron = 2.4 from (0:inf);          // small-signal resistance with the gate at vfit
    parameter real alpha = 1.5 from [1:2];          // isat grows as overdrive to this power
    parameter real knee = 2.5 from [1:10];          // sharpness of the bend from ron to isat
    parameter real gds = 0.012 from [0:inf);        // output conductance past the bend, gate at vfit
    parameter real soft = 0.03 from (0:inf);        // width of the threshold's knee
    parameter real goff = 1e-9 from [0:inf);

    // CAPACITANCES
    parameter real cgs = 1.4e-12 from [0:inf);      // gate to source with the channel off
    parameter real cgd = 0.54e-12 from [0:inf);     // and gate to drain
    parameter real cch = 1.0e-12 from [0:inf);      // channel, gate capacitance on less off
    parameter real spread = 0.1 from (0:inf);       // width of the channel charge's onset
    parameter real cfix = 0.1e-12 from [0:inf);     // drain wiring and other bias-independent parts
    parameter real cj0 = 0.3e-12 from [0:inf);      // drain junction at zero bias
    parameter real pb = 0.8 from (0:inf);
    parameter real mj = 0.4 from [0:0.95];
    parameter real is = 1e-14 from (0:inf);         // drain junction's saturation current
    parameter real n = 1.0 from (0.5:4);

    real period, t, centre, height, source, over, x, limit, g, ratio, v, fc, vclip;

    // smooth step from 0 to 1 as u goes from 0 to 1, flat outside
    analog function real smoothstep;
        input u;
        real u, w;
        begin
            w = min(max(u, 0.0), 1.0);
            smoothstep = w * w * (3.0 - 2.0 * w);
        end
    endfunction

    // charge of half the channel against the overdrive at one end
    analog function real halfchannel;
        input vgate, vt, spread, cch;
        real vgate, vt, spread, cch, u;
        begin
            u = (vgate - vt) / spread;
            halfchannel = 0.5 * cch * spread * (max(u, 0.0) + ln(1.0 + exp(-abs(u))));
        end
    endfunction

    analog begin
        // The source pulse is centred in each period, so its two edges never wrap round
        // the period's ends while the pulse and its edges fit inside one period.
        period = 1.0 / f0;
        t = $abstime - floor($abstime / period) * period;
        centre = 0.5 * period;
        height = (ramp > 0) ? vdd * smoothstep($abstime / ramp) : vdd;
        source = height * (smoothstep((t - centre + 0.5 * duty * period) / rise + 0.5)
                           - smoothstep((t - centre - 0.5 * duty * period) / fall + 0.5));

        // GATE
        // The driver charges cgs and cgd through its output resistance, so the drain's swing
        // comes back onto the gate as it does on the chip (the Miller step, the off-time ring).
        // The resistance moves from rdown to rup as the source rises.
        I(gate, s) <+ (V(gate, s) - source) / (rdown + (rup - rdown) * source / vdd);
        I(gate, s) <+ ddt(cgs * V(gate, s));
        I(d, gate) <+ ddt(cgd * V(d, gate));

        // Each half of the channel charge follows the overdrive at its own end, so the
        // drain's half couples it to the gate only while the channel reaches the drain.
        // That is the Miller charge of the turn-on and of the turn-off.
        I(gate, s) <+ ddt(halfchannel(V(gate, s), vt, spread, cch));
        I(gate, d) <+ ddt(halfchannel(V(gate, d), vt, spread, cch));

        // CHANNEL
        // Overdrive as a share of the overdrive at vfit, kept positive by a softplus
        // so that the current stays smooth at vt. The conductance at zero V_ds grows as the
        // overdrive and the current bends over to isat x^alpha, the sharper the larger knee.
        // The channel is taken as symmetric, so the same law holds below zero V_ds.
        over = soft * ln(1.0 + limexp((V(gate, s) - vt) / soft));
        x = over / (vfit - vt);
        g = x / ron;
        limit = isat * pow(x, alpha) + 1e-15;
        ratio = V(d, s) * g / limit;
        I(d, s) <+ V(d, s) * g / pow(1.0 + pow(abs(ratio), knee), 1.0 / knee) + (gds * x + goff) * V(d, s);

        // DRAIN JUNCTION
        // It conducts when SW goes below VSS. Its charge follows the depletion law in
        // reverse bias and is continued linearly from a forward bias of half pb, where
        // the law would blow up.
        I(s, d) <+ is * (limexp(-V(d, s) / (n * $vt)) - 1.0);
        v = V(d, s);
        fc = -0.5 * pb;
        vclip = max(v, fc);
        I(d, s) <+ ddt(cfix * v + cj0 * pb / (1.0 - mj) * (pow(1.0 + vclip / pb, 1.0 - mj) - 1.0)
                       + cj0 * pow(1.0 + fc / pb, -mj) * (v - vclip));
    end
endmodule
