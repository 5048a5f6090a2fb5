// bsm868: PSK backscatter modulator, as the antenna and the tag's logic see it

`include "constants.vams"
`include "disciplines.vams"

module bsm868(ANT, DATA, VDD, VSS);
    inout ANT, DATA, VDD, VSS;
    electrical ANT, DATA, VDD, VSS;
    electrical G, GI, FEED, DRV, SN, SP, BN, BP;

    // ANTENNA SIDE
    (* units = "F", desc = "C_IN, ANT to G" *)
    parameter real c_in = 800e-15 from (0:inf);
    (* units = "F", desc = "fixed capacitance from ANT to VSS" *)
    parameter real c_ant = 7e-15 from [0:inf);
    (* units = "F", desc = "fixed capacitance from G to VSS, wiring" *)
    parameter real c_g = 95e-15 from [0:inf);

    // VARACTOR M1
    (* units = "F", desc = "M1 gate capacitance in depletion" *)
    parameter real c_dep = 99e-15 from (0:inf);
    (* units = "F", desc = "M1 gate capacitance where the steep inversion step ends" *)
    parameter real c_knee = 517e-15 from (0:inf);
    (* units = "V", desc = "gate voltage at the middle of the inversion step" *)
    parameter real v_inv = 0.26;
    (* units = "V", desc = "width of the inversion step" *)
    parameter real s_inv = 0.073 from (0:inf);
    (* units = "F", desc = "M1 gate capacitance in strong inversion" *)
    parameter real c_inv = 680e-15 from (0:inf);
    (* units = "V", desc = "gate voltage at the middle of the slow rise from c_knee to c_inv" *)
    parameter real v_tail = 0.54;
    (* units = "V", desc = "width of the slow rise from c_knee to c_inv" *)
    parameter real s_tail = 0.22 from (0:inf);
    (* units = "F", desc = "M1 gate capacitance in accumulation" *)
    parameter real c_acc = 830e-15 from (0:inf);
    (* units = "V", desc = "gate voltage at the middle of the accumulation step" *)
    parameter real v_acc = -1.4;
    (* units = "V", desc = "width of the accumulation step" *)
    parameter real s_acc = 0.7 from (0:inf);
    (* units = "Ohm", desc = "M1 series resistance in depletion, the shunt loss at RF" *)
    parameter real r_dep = 51 from (0:inf);
    (* units = "Ohm", desc = "M1 series resistance in inversion" *)
    parameter real r_inv = 9.5 from (0:inf);
    (* units = "Ohm", desc = "M1 series resistance added where the channel forms" *)
    parameter real r_peak = 30 from [0:inf);
    (* units = "V", desc = "gate voltage at the middle of r_peak" *)
    parameter real v_peak = 0.3;
    (* units = "V", desc = "width of r_peak" *)
    parameter real s_peak = 0.18 from (0:inf);

    // STARVED DRIVER
    (* units = "V", desc = "quiet rail, the gate's high level" *)
    parameter real vq = 0.74 from (0:inf);
    (* units = "V", desc = "width of the DATA threshold about VDD/2" *)
    parameter real v_data = 0.02 from (0:inf);
    (* units = "F", desc = "capacitance of the driver output DRV" *)
    parameter real c_drv = 2e-15 from (0:inf);
    (* units = "A", desc = "saturated current of the PMOS starve device, which sets the rising edge" *)
    parameter real i_rise = 0.24e-6 from (0:inf);
    (* units = "A", desc = "specific current of the PMOS starve device" *)
    parameter real i_spec_rise = 0.19e-6 from (0:inf);
    (* units = "F", desc = "capacitance of the PMOS starve device's drain, behind the PMOS switch" *)
    parameter real c_starve_rise = 89e-15 from (0:inf);
    (* units = "A", desc = "specific current of the PMOS switch" *)
    parameter real i_spec_switch_rise = 1e-6 from (0:inf);
    (* units = "V", desc = "pinch-off voltage of the PMOS switch, from VQ" *)
    parameter real v_p_switch_rise = 0.3;
    (* units = "", desc = "pinch-off shift of the PMOS starve device per volt on its drain from VQ, at DC" *)
    parameter real drain_shift_rise = 0 from [-0.2:0.2];
    (* units = "A", desc = "saturation current of the p+ on DRV, to its well on VQ" *)
    parameter real i_s_drv_rise = 1e-18 from (0:inf);
    (* units = "Ohm", desc = "resistance that limits the forward current of the p+ on DRV" *)
    parameter real r_drv_rise = 1e4 from (0:inf);
    (* units = "A", desc = "subthreshold current of the off NMOS switch with DRV below VSS, at zero overdrive" *)
    parameter real i_leak_rise = 1e-18 from (0:inf);
    (* units = "", desc = "slope factor of that subthreshold current" *)
    parameter real n_leak_rise = 1.3 from [1:2];
    (* units = "", desc = "pinch-off shift of the PMOS starve device per volt on its drain, through BIAS_P" *)
    parameter real kick_rise = 0.05 from [0:inf);
    (* units = "s", desc = "time in which BIAS_P recovers from a kick" *)
    parameter real t_kick_rise = 1e-6 from (0:inf);
    (* units = "A", desc = "saturated current of the NMOS starve device, which sets the falling edge" *)
    parameter real i_fall = 0.26e-6 from (0:inf);
    (* units = "A", desc = "specific current of the NMOS starve device" *)
    parameter real i_spec_fall = 0.59e-6 from (0:inf);
    (* units = "F", desc = "capacitance of the NMOS starve device's drain, behind the NMOS switch" *)
    parameter real c_starve_fall = 65e-15 from (0:inf);
    (* units = "A", desc = "specific current of the NMOS switch" *)
    parameter real i_spec_switch_fall = 2e-6 from (0:inf);
    (* units = "V", desc = "pinch-off voltage of the NMOS switch, from VSS" *)
    parameter real v_p_switch_fall = 0.3;
    (* units = "", desc = "pinch-off shift of the NMOS starve device per volt on its drain, at DC" *)
    parameter real drain_shift_fall = 0 from [-0.2:0.2];
    (* units = "A", desc = "saturation current of the n+ on DRV, to VSS" *)
    parameter real i_s_drv_fall = 1e-18 from (0:inf);
    (* units = "Ohm", desc = "resistance that limits the forward current of the n+ on DRV" *)
    parameter real r_drv_fall = 1e4 from (0:inf);
    (* units = "A", desc = "subthreshold current of the off PMOS switch with DRV above VQ, at zero overdrive" *)
    parameter real i_leak_fall = 1e-18 from (0:inf);
    (* units = "", desc = "slope factor of that subthreshold current" *)
    parameter real n_leak_fall = 1.3 from [1:2];
    (* units = "", desc = "pinch-off shift of the NMOS starve device per volt on its drain, through IB_DRV" *)
    parameter real kick_fall = 0.05 from [0:inf);
    (* units = "s", desc = "time in which IB_DRV recovers from a kick" *)
    parameter real t_kick_fall = 1e-6 from (0:inf);

    // CARRIER FILTER
    (* units = "Ohm", desc = "R_FEED, from FEED to G" *)
    parameter real r_feed = 180e3 from (0:inf);
    (* units = "F", desc = "capacitance from FEED to VSS: C_FEED and its wiring, with G held (M2 and its junctions are apart)" *)
    parameter real c_feed = 60e-15 from [0:inf);

    // TRANSMISSION GATE M2
    (* units = "A", desc = "specific current of MN_M2" *)
    parameter real i_spec_m2_nmos = 38e-9 from (0:inf);
    (* units = "V", desc = "threshold of MN_M2 from VSS" *)
    parameter real v_t0_m2_nmos = 0.57;
    (* units = "", desc = "slope factor of MN_M2" *)
    parameter real slope_m2_nmos = 1.3 from (0:inf);
    (* units = "1/V", desc = "mobility reduction of MN_M2" *)
    parameter real theta_m2_nmos = 0.11 from [0:inf);
    (* units = "A", desc = "specific current of MP_M2" *)
    parameter real i_spec_m2_pmos = 125e-9 from (0:inf);
    (* units = "V", desc = "threshold of MP_M2 from its well on VDD" *)
    parameter real v_t0_m2_pmos = 0.25;
    (* units = "", desc = "slope factor of MP_M2" *)
    parameter real slope_m2_pmos = 1.3 from (0:inf);
    (* units = "1/V", desc = "mobility reduction of MP_M2" *)
    parameter real theta_m2_pmos = 0.1 from [0:inf);

    // JUNCTIONS ON FEED
    (* units = "A", desc = "saturation current of the n+ of MN_M2 on FEED, to VSS" *)
    parameter real i_s_nplus = 3e-20 from (0:inf);
    (* units = "", desc = "ideality of the n+ of MN_M2 on FEED" *)
    parameter real n_nplus = 1.0 from (0:inf);
    (* units = "Ohm", desc = "resistance that limits the forward current of the n+ of MN_M2" *)
    parameter real r_nplus = 45e3 from (0:inf);
    (* units = "A", desc = "saturation current of the p+ of MP_M2 on FEED, to its well on VDD" *)
    parameter real i_s_pplus = 3e-20 from (0:inf);
    (* units = "", desc = "ideality of the p+ of MP_M2 on FEED" *)
    parameter real n_pplus = 1.0 from (0:inf);
    (* units = "Ohm", desc = "resistance that limits the forward current of the p+ of MP_M2" *)
    parameter real r_pplus = 45e3 from (0:inf);

    // SUPPLY
    (* units = "A", desc = "standing supply current of reference, regulator and driver" *)
    parameter real i_supply = 102e-9 from [0:inf);

    // ln(cosh(x)) without overflow
    analog function real lncosh;
        input x;
        real x;
        real a;
        begin
            a = abs(x);
            lncosh = a + ln(1 + exp(-2 * a)) - ln(2);
        end
    endfunction

    // sech(x)^2 without overflow
    analog function real bump;
        input x;
        real x;
        real e;
        begin
            e = exp(-2 * abs(x));
            bump = 4 * e / ((1 + e) * (1 + e));
        end
    endfunction

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // Channel current from drain to source, EKV interpolation with the terminal voltages taken
    // from the bulk (from the well, sign reversed, for a PMOS)
    analog function real channel;
        input v_p, v_s, v_d, i_spec, theta, u_t;
        real v_p, v_s, v_d, i_spec, theta, u_t;
        real q_s, q_d;
        begin
            q_s = softplus((v_p - v_s) / (2 * u_t));
            q_d = softplus((v_p - v_d) / (2 * u_t));
            channel = i_spec * (q_s * q_s - q_d * q_d) / (1 + theta * u_t * (q_s + q_d));
        end
    endfunction

    // pinch-off voltage of a channel with its source on the rail that saturates at i_sat
    analog function real pinch_off;
        input i_sat, i_spec, u_t;
        real i_sat, i_spec, u_t;
        begin
            pinch_off = 2 * u_t * ln(exp(sqrt(i_sat / i_spec)) - 1);
        end
    endfunction

    // Forward current of a junction, exponential at low current and limited by r at high current:
    // i = (n u_t / r) ln(1 + (r i_s / n u_t) (exp(v / n u_t) - 1))
    analog function real junction;
        input v, i_s, n, r, u_t;
        real v, i_s, n, r, u_t;
        real x, i_lin, a;
        begin
            x = v / (n * u_t);
            i_lin = n * u_t / r;
            a = i_s / i_lin;
            if (x > 0)
                junction = i_lin * (x + ln(a + (1 - a) * exp(-x)));
            else
                junction = i_lin * ln(1 + a * (exp(x) - 1));
        end
    endfunction

    real u_t, v, q_m1, step_inv, r_m1, state, v_vdd;

    analog begin
        u_t = $vt;
        v_vdd = V(VDD, VSS);

        // VARACTOR CHARGE
        // Integral of C(v) = c_dep + (c_knee - c_dep) s((v - v_inv)/s_inv)
        //                  + (c_inv - c_knee) s((v - v_tail)/s_tail)
        //                  + (c_acc - c_dep) s((v_acc - v)/s_acc), with s(x) = (1 + tanh x)/2
        v = V(GI, VSS);
        q_m1 = c_dep * v
             + 0.5 * (c_knee - c_dep) * (v + s_inv * lncosh((v - v_inv) / s_inv))
             + 0.5 * (c_inv - c_knee) * (v + s_tail * lncosh((v - v_tail) / s_tail))
             + 0.5 * (c_acc - c_dep) * (v - s_acc * lncosh((v - v_acc) / s_acc));
        step_inv = 0.5 * (1 + tanh((v - v_inv) / s_inv));
        r_m1 = r_dep + (r_inv - r_dep) * step_inv + r_peak * bump((v - v_peak) / s_peak);

        I(GI, VSS) <+ ddt(q_m1);
        I(G, GI) <+ V(G, GI) / r_m1;

        // FIXED CAPACITANCE
        I(ANT, G) <+ ddt(c_in * V(ANT, G));
        I(ANT, VSS) <+ ddt(c_ant * V(ANT, VSS));
        I(G, VSS) <+ ddt(c_g * V(G, VSS));
        I(DRV, VSS) <+ ddt(c_drv * V(DRV, VSS));

        // STARVED DRIVER
        // Each half is its switch in series with its starve device. The starve device draws the
        // saturated current on an edge and, in triode at its rail, holds DRV under the carrier.
        // The pull-up's current comes from VDD, which feeds VQ through the regulator. Each starve
        // device's pinch-off also moves with its own drain, through its output conductance and,
        // with DRV beyond a rail, through the pull of its drain on the bias line.
        state = 0.5 * (1 + tanh((V(DATA, VSS) - 0.5 * v_vdd) / v_data));

        I(DRV, SN) <+ (1 - state) * channel(v_p_switch_fall, V(SN, VSS), V(DRV, VSS),
                                            i_spec_switch_fall, 0, u_t);
        I(SN, VSS) <+ channel(pinch_off(i_fall, i_spec_fall, u_t) + V(BN, VSS) + drain_shift_fall * V(SN, VSS),
                              0, V(SN, VSS), i_spec_fall, 0, u_t);
        I(SN, VSS) <+ ddt(c_starve_fall * V(SN, VSS));

        I(SP, DRV) <+ state * channel(v_p_switch_rise, vq - V(SP, VSS), vq - V(DRV, VSS),
                                      i_spec_switch_rise, 0, u_t);
        I(VDD, SP) <+ channel(pinch_off(i_rise, i_spec_rise, u_t) + V(BP, VSS) + drain_shift_rise * (vq - V(SP, VSS)),
                              0, vq - V(SP, VSS), i_spec_rise, 0, u_t);
        I(SP, VSS) <+ ddt(c_starve_rise * V(SP, VSS));

        // JUNCTIONS ON DRV
        // They conduct only with DRV beyond a rail. The p+ returns through VQ's load to VSS.
        I(VSS, DRV) <+ junction(V(VSS, DRV), i_s_drv_fall, 1, r_drv_fall, u_t);
        I(DRV, VSS) <+ junction(V(DRV, VSS) - vq, i_s_drv_rise, 1, r_drv_rise, u_t);

        // OFF SWITCH BEYOND THE FAR RAIL
        // With DRV beyond the rail that the off switch's gate sits at, DRV becomes that switch's
        // source, and it conducts in subthreshold into its starve device.
        I(DRV, VSS) <+ (1 - state) * i_leak_fall * limexp((V(DRV, VSS) - vq) / (n_leak_fall * u_t));
        I(VSS, DRV) <+ state * i_leak_rise * limexp(-V(DRV, VSS) / (n_leak_rise * u_t));

        // GATE LINES OF THE STARVE DEVICES
        // BN and BP hold the shift of each starve device's pinch-off voltage. A jump of its drain
        // kicks its gate line through the gate capacitance, and the bias draws it back:
        // t dB/dt + B = t k d(drain)/dt, written in units of 1 uS.
        I(BN, VSS) <+ 1e-6 * (ddt(t_kick_fall * (V(BN, VSS) - kick_fall * V(SN, VSS))) + V(BN, VSS));
        I(BP, VSS) <+ 1e-6 * (ddt(t_kick_rise * (V(BP, VSS) - kick_rise * (vq - V(SP, VSS)))) + V(BP, VSS));

        // M2
        // MN_M2 is gated from VDD with its bulk on VSS, MP_M2 from VSS with its well on VDD.
        // Either end of each can be the source, so the halves would conduct unequally on the two
        // half-cycles of a carrier on FEED.
        I(DRV, FEED) <+ channel((v_vdd - v_t0_m2_nmos) / slope_m2_nmos, V(FEED, VSS), V(DRV, VSS),
                                i_spec_m2_nmos, theta_m2_nmos, u_t);
        I(DRV, FEED) <+ channel((v_vdd - v_t0_m2_pmos) / slope_m2_pmos, V(VDD, DRV), V(VDD, FEED),
                                i_spec_m2_pmos, theta_m2_pmos, u_t);

        // JUNCTIONS ON FEED
        I(VSS, FEED) <+ junction(V(VSS, FEED), i_s_nplus, n_nplus, r_nplus, u_t);
        I(FEED, VDD) <+ junction(V(FEED, VDD), i_s_pplus, n_pplus, r_pplus, u_t);

        // CARRIER FILTER
        I(FEED, G) <+ V(FEED, G) / r_feed;
        I(FEED, VSS) <+ ddt(c_feed * V(FEED, VSS));

        // ngspice adds no gmin to the internal nodes of a compiled model, and without a path
        // to VSS the operating point can stop on a singular matrix, so each node gets 1 pS.
        I(G, VSS) <+ 1e-12 * V(G, VSS);
        I(GI, VSS) <+ 1e-12 * V(GI, VSS);
        I(FEED, VSS) <+ 1e-12 * V(FEED, VSS);
        I(DRV, VSS) <+ 1e-12 * V(DRV, VSS);
        I(SN, VSS) <+ 1e-12 * V(SN, VSS);
        I(SP, VSS) <+ 1e-12 * V(SP, VSS);

        // SUPPLY
        I(VDD, VSS) <+ i_supply;
    end
endmodule
