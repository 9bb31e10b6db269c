// atrial-front preamplifier, behavioural model for system simulation

`include "constants.vams"
`include "disciplines.vams"

module af_preamp_va(VDD, VSS, INP, INN, OUTP, OUTN, IBIAS);
    inout VDD, VSS, INP, INN, OUTP, OUTN, IBIAS;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, IBIAS;

    // inputs behind the noise sources, and the OTA's gates
    electrical inp_noisy, inn_noisy, gp, gn;

    // OTA poles and the one-shot, as internal states
    electrical x1, x2, x3, overload_timer, oneshot;

    // capacitors, from the netlist and the operating point
    parameter real cin = 50e-12 from (0:inf);
    parameter real cf = 0.5e-12 from (0:inf);
    parameter real cgate = 4e-12 from [0:inf);

    // OTA, open loop with its closed-loop loads
    parameter real a0 = 1e5 from (0:inf);
    parameter real f1 = 0.5 from (0:inf);
    parameter real fz = 1e5 from (0:inf);
    parameter real f2 = 1e6 from (0:inf);
    parameter real f3 = 1e7 from (0:inf);
    parameter real vswing = 1.6 from (0:inf);
    parameter real sharpness = 12 from [1:inf);
    parameter real vwall = 1.6 from (0:inf);
    parameter real npair = 1.4 from (0:inf);  // slope factor of the pair, not fitted

    // pseudo-resistor stack at its gate end, i = g0 ve (exp(u / ve) - 1) with u = vc tanh(v / vc),
    // and the off gate switch
    parameter real g0 = 1e-13 from (0:inf);
    parameter real ve = 0.5 exclude 0;
    parameter real vc = 10 from (0:inf);
    parameter real gswitch = 0 from [0:inf);
    parameter integer pr_noise = 1 from [0:1];

    // input-referred noise, differential, white plus 1/f
    parameter real white = 1e-16 from [0:inf);
    parameter real flicker = 1e-13 from [0:inf);

    // output, supply and bias pin; rout, vbias and nbias are not fitted
    parameter real vocm = 0.8;
    parameter real rout = 1e3 from (0:inf);
    parameter real idd = 16e-6 from [0:inf);
    parameter real vbias = 0.6;
    parameter real nbias = 1.5 from (0:inf);

    // fast restore: overload threshold, timer and one-shot
    parameter real vtrip = 1.2 from (0:inf);
    parameter real t_trip = 45e-3 from (0:inf);
    parameter real kick = 0.4 from [0:inf);
    parameter real t_back = 12e-3 from (0:inf);
    parameter real t_release = 0.4e-3 from (0:inf);
    parameter real timer_max = 2.5 from (1:inf);
    parameter real rswitch = 100e3 from (0:inf);  // reset switches, not fitted
    parameter real rshort = 5e3 from (0:inf);

    real vid, drive, leak, vod, fs, overload, fire, rate_up, vpr_p, vpr_n, upr_p, upr_n, vlin;

    // smooth step from 0 to 1 over a few widths around zero
    analog function real step01;
        input z;
        real z;
        step01 = 0.5 * (1 + tanh(z));
    endfunction

    // softplus, written so that it cannot overflow
    analog function real softplus;
        input z;
        real z;
        softplus = (z > 0) ? z + ln(1 + exp(-z)) : ln(1 + exp(z));
    endfunction

    analog begin
        // one-shot output and its reset switches
        fs = step01((V(oneshot) - 0.5) / 0.02);

        // input noise, half the differential density on each lead
        V(INP, inp_noisy) <+ white_noise(white / 2, "input white")
                             + flicker_noise(flicker / 2, 1, "input flicker");
        V(INN, inn_noisy) <+ white_noise(white / 2, "input white")
                             + flicker_noise(flicker / 2, 1, "input flicker");

        // capacitive feedback, crossed as each side is non-inverting
        I(inp_noisy, gp) <+ ddt(cin * V(inp_noisy, gp));
        I(inn_noisy, gn) <+ ddt(cin * V(inn_noisy, gn));
        I(gp, VSS) <+ ddt(cgate * V(gp, VSS));
        I(gn, VSS) <+ ddt(cgate * V(gn, VSS));
        I(gp, OUTN) <+ ddt(cf * V(gp, OUTN));
        I(gn, OUTP) <+ ddt(cf * V(gn, OUTP));

        // pseudo-resistor stacks and their zero-bias thermal noise, which the kit's models omit
        vpr_p = V(gp, OUTN);
        vpr_n = V(gn, OUTP);
        upr_p = vc * tanh(vpr_p / vc);
        upr_n = vc * tanh(vpr_n / vc);
        I(gp, OUTN) <+ g0 * ve * (limexp(upr_p / ve) - 1);
        I(gn, OUTP) <+ g0 * ve * (limexp(upr_n / ve) - 1);
        I(gp, OUTN) <+ white_noise(pr_noise * 4 * `P_K * $temperature * g0 * limexp(upr_p / ve)
                                   * (1 - pow(tanh(vpr_p / vc), 2)), "pseudo-resistor");
        I(gn, OUTP) <+ white_noise(pr_noise * 4 * `P_K * $temperature * g0 * limexp(upr_n / ve)
                                   * (1 - pow(tanh(vpr_n / vc), 2)), "pseudo-resistor");

        // gate switches to the common mode, off leakage and FS
        I(gp, VSS) <+ (gswitch + fs / rswitch) * (V(gp, VSS) - vocm);
        I(gn, VSS) <+ (gswitch + fs / rswitch) * (V(gn, VSS) - vocm);
        I(gp, VSS) <+ white_noise(pr_noise * 4 * `P_K * $temperature * gswitch, "gate switch");
        I(gn, VSS) <+ white_noise(pr_noise * 4 * `P_K * $temperature * gswitch, "gate switch");

        // OTA. The pair's tanh sets the slew rate. The output node integrates its current, and
        // the node's leak sets the DC gain a0, grows towards vswing and becomes a wall at vwall,
        // so the DC transfer compresses and clips while the gain above the dominant pole stays
        // linear, as in a Miller OTA. The output short holds the node at zero while FS is high,
        // so nothing winds up.
        vlin = 2 * npair * $vt;
        vid = V(gp, gn);
        drive = a0 * vlin * tanh(vid / vlin);
        leak = V(x1) * (1 + pow(V(x1) * V(x1) / (vswing * vswing), sharpness / 2))
               + a0 * 2e-3 * (softplus((V(x1) - vwall) / 2e-3) - softplus((-V(x1) - vwall) / 2e-3));
        I(x1) <+ leak - drive + fs * 1e5 * V(x1) + ddt(V(x1) / (2 * `M_PI * f1));
        I(x2) <+ V(x2) - V(x1) - ddt(V(x1) / (2 * `M_PI * fz)) + ddt(V(x2) / (2 * `M_PI * f2));
        I(x3) <+ V(x3) - V(x2) + ddt(V(x3) / (2 * `M_PI * f3));

        // outputs and their short
        vod = (1 - fs) * V(x3);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm - vod / 2) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm + vod / 2) / rout;
        I(OUTP, OUTN) <+ fs * V(OUTP, OUTN) / rshort;

        // Overload timer: how far its node has fallen below VDD, in units of the trip level. It
        // grows while the outputs are apart by more than vtrip, decays at rate_up otherwise, and
        // jumps by kick when FS rises.
        overload = step01((abs(V(OUTP, OUTN)) - vtrip) / 0.01)
                   * (1 - step01((V(overload_timer) - timer_max) / 0.05));
        rate_up = kick / t_back;
        I(overload_timer) <+ ddt(V(overload_timer)) - overload / t_trip
                             + (1 - overload) * rate_up * tanh(V(overload_timer) / 0.02) - kick * ddt(fs);

        // one-shot, set while the timer is past its trip level, then released over t_release
        fire = step01((V(overload_timer) - 1) / 0.02);
        I(oneshot) <+ ddt(V(oneshot)) - fire * (1 - V(oneshot)) / 10e-6
                      + (1 - fire) * 0.5 / t_release * tanh(V(oneshot) / 0.02);

        // supply current and the bias pin's diode
        I(VDD, VSS) <+ idd * tanh(V(VDD, VSS) / 0.3);
        I(IBIAS, VSS) <+ 1e-6 * limexp((V(IBIAS, VSS) - vbias) / (nbias * $vt));
    end
endmodule
