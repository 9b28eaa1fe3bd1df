// VINTAR behavioural model

`include "constants.vams"
`include "disciplines.vams"

module vintar(vin, vcm, pd, fast, vout, vss);
    inout vin, vcm, pd, fast, vout, vss;
    electrical vin, vcm, pd, fast, vout, vss;

    // core input after its bandwidth, square, mean square, join of C_avg, post-filter
    electrical xc, sq, msq, joined, post;

    parameter real gain = 2.0 from (0:inf);
    parameter real voff = 0.0 from [0:inf);
    parameter real tau = 40e-6 from (0:inf);
    parameter real tau_fast = 5e-6 from (0:inf);
    parameter real f_core = 30e6 from (0:inf);
    parameter real t_join = 2e-6 from (0:inf);
    parameter real tau_post = 1.9e-6 from [0:inf);
    parameter real vbuf_off = 0.0;
    parameter real vlogic = 1.2 from (0:inf);

    // The square and the mean square are held in mV^2, so that the solver's absolute
    // voltage tolerance (1 uV) is small against them down to a 10 mV rms input.
    localparam real msq_unit = 1e-6;

    // y = sqrt(w + y0^2) - y0 keeps dy/dw at most 1/(2 y0) at w = 0 and reads 1 uV low
    localparam real y0 = 1e-6;

    // width of the logic threshold, and time constants of the power-down discharge and of
    // the join's opening when FAST rises
    localparam real v_width = 20e-3;
    localparam real t_pd = 10e-9;
    localparam real t_open = 10e-9;

    real pd_on, fast_on, join_rate, tau_eff, s, w, y;

    analog begin
        // logic levels
        pd_on = 0.5 * (1 + tanh((V(pd, vss) - vlogic / 2) / v_width));
        fast_on = 0.5 * (1 + tanh((V(fast, vss) - vlogic / 2) / v_width));

        // core bandwidth
        I(xc) <+ ddt(V(xc)) / (2 * `M_PI * f_core) + V(xc) - V(vin, vcm);

        // tau_fast while FAST is high, then a first-order join to tau
        join_rate = (1 - fast_on) / t_join + fast_on / t_open;
        I(joined) <+ ddt(V(joined)) + join_rate * (V(joined) - (1 - fast_on));
        tau_eff = tau_fast + (tau - tau_fast) * V(joined);

        // The square has a node of its own, so that the solver iterates until it has
        // converged. Taken straight into the mean square, it came from the previous step's
        // input and read (omega h)^2 low.
        s = V(sq) * msq_unit;
        I(sq) <+ s - (pow(gain * V(xc), 2) + voff * voff);

        // mean square, (tau_eff/2) dw/dt = s - w, forced to zero in power-down
        w = V(msq) * msq_unit;
        I(msq) <+ ddt(w) - (1 - pd_on) * 2 * (s - w) / tau_eff + pd_on * w / t_pd;

        // root, clamped at zero
        y = sqrt(max(w, 0) + y0 * y0) - y0;

        // post-filter and buffer, pulled to vss in power-down
        I(post) <+ tau_post * ddt(V(post)) + V(post) - (1 - pd_on) * y + pd_on * tau_post / t_pd * V(post);
        V(vout, vss) <+ (1 - pd_on) * (V(post) + vbuf_off);
    end
endmodule
