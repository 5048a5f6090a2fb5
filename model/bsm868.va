// bsm868: PSK backscatter modulator, as the antenna and the tag's logic see it

`include "constants.vams"
`include "disciplines.vams"

module bsm868(ANT, DATA, VDD, VSS);
    inout ANT, DATA, VDD, VSS;
    electrical ANT, DATA, VDD, VSS;
    electrical G, GI, DRV;

    // ANTENNA SIDE
    (* units = "F", desc = "C_IN, ANT to G" *)
    parameter real c_in = 800e-15 from (0:inf);
    (* units = "F", desc = "fixed capacitance from ANT to VSS" *)
    parameter real c_ant = 7e-15 from [0:inf);
    (* units = "F", desc = "fixed capacitance from G to VSS, wiring and M2" *)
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

    // GATE DRIVE
    (* units = "V", desc = "quiet rail, the gate's high level" *)
    parameter real vq = 0.74 from (0:inf);
    (* units = "Ohm", desc = "M2 resistance with G high" *)
    parameter real r_m2_high = 41e3 from (0:inf);
    (* units = "Ohm", desc = "M2 resistance with G low" *)
    parameter real r_m2_low = 131e3 from (0:inf);
    (* units = "A", desc = "starved current on a rising edge" *)
    parameter real i_rise = 0.30e-6 from (0:inf);
    (* units = "A", desc = "starved current on a falling edge" *)
    parameter real i_fall = 0.30e-6 from (0:inf);
    (* units = "V", desc = "headroom over which the starved current fades at either rail" *)
    parameter real v_sat = 0.05 from (0:inf);
    (* units = "F", desc = "capacitance of the driver output DRV" *)
    parameter real c_drv = 5e-15 from (0:inf);
    (* units = "V", desc = "width of the DATA threshold about VDD/2" *)
    parameter real v_data = 0.02 from (0:inf);

    // SUPPLY
    (* units = "A", desc = "supply current of reference, regulator and driver" *)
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

    real v, q_m1, step_inv, r_m1, state, r_m2, fraction;

    analog begin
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
        r_m1 = r_dep + (r_inv - r_dep) * step_inv;

        I(GI, VSS) <+ ddt(q_m1);
        I(G, GI) <+ V(G, GI) / r_m1;

        // FIXED CAPACITANCE
        I(ANT, G) <+ ddt(c_in * V(ANT, G));
        I(ANT, VSS) <+ ddt(c_ant * V(ANT, VSS));
        I(G, VSS) <+ ddt(c_g * V(G, VSS));

        // STARVED DRIVER AND M2
        state = 0.5 * (1 + tanh((V(DATA, VSS) - 0.5 * V(VDD, VSS)) / v_data));
        I(DRV, VSS) <+ ddt(c_drv * V(DRV, VSS));
        I(DRV, VSS) <+ -state * i_rise * tanh((vq - V(DRV, VSS)) / v_sat);
        I(DRV, VSS) <+ (1 - state) * i_fall * tanh(V(DRV, VSS) / v_sat);

        fraction = min(max(V(DRV, VSS) / vq, 0), 1);
        r_m2 = r_m2_low + (r_m2_high - r_m2_low) * fraction;
        I(DRV, G) <+ V(DRV, G) / r_m2;

        // ngspice adds no gmin to the internal nodes of a compiled model, and without a path
        // to VSS the operating point can stop on a singular matrix, so each node gets 1 pS.
        I(G, VSS) <+ 1e-12 * V(G, VSS);
        I(GI, VSS) <+ 1e-12 * V(GI, VSS);
        I(DRV, VSS) <+ 1e-12 * V(DRV, VSS);

        // SUPPLY
        I(VDD, VSS) <+ i_supply;
    end
endmodule
