`include "constants.vams"
`include "disciplines.vams"

module downmix(vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, match, zif);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, match, zif;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, match, zif;
    electrical rf_pole_1, rf_pole_2, rf_pole_3, lo_gate, load_p, load_n, termination_noise;
    electrical servo_integrator, servo_pole;

    // rf pins, each to vss
    parameter real g_rf_p = 0 from [0:inf);
    parameter real c_rf_p = 0 from [0:inf);
    parameter real g_rf_n = 0 from [0:inf);
    parameter real c_rf_n = 0 from [0:inf);

    // lo pins, each to vss
    parameter real g_lo_p = 0 from [0:inf);
    parameter real c_lo_p = 0 from [0:inf);
    parameter real g_lo_n = 0 from [0:inf);
    parameter real c_lo_n = 0 from [0:inf);

    // lo path to the quad gates, and the steering curve
    parameter real lo_gain = 1 from (0:inf);
    parameter real f_lo_pole = 10e9 from (0:inf);
    // steering curve: a fast knee, and a slow tail as the on device gains overdrive
    parameter real v_steer = 0.1 from (0:inf);
    parameter real v_steer_tail = 0.5 from (0:inf);
    parameter real steer_tail = 0 from [0:1];

    // rf transconductance, differential, with its degeneration zero and three poles
    parameter real gm = 1e-3;
    parameter real f_zero = 0.5e9 from (0:inf);
    parameter real f_pole_1 = 1e9 from (0:inf);
    parameter real f_pole_2 = 3e9 from (0:inf);
    parameter real f_pole_3 = 3e9 from (0:inf);
    parameter real k3 = 0;

    // loads, followers and supply
    parameter real r_load = 2e3 from (0:inf);
    parameter real c_load = 0.5e-12 from [0:inf);
    parameter real follower_gain = 0.8 from (0:inf);
    parameter real r_out = 500 from (0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real v_out = 0.6;
    parameter real i_supply = 0.8e-3 from [0:inf);

    // mode pins, each switching at half the supply over about this voltage
    parameter real v_transition = 0.02 from (0:inf);

    // power-down, en low
    parameter real i_power_down = 0 from [0:inf);
    parameter real v_out_power_down = 1.2;

    // termination across the rf pins, match high; the capacitance may be negative, because the closed switch
    // holds the resistors' far ends at the pins' mid level, where their capacitance no longer loads the pins
    parameter real g_match = 0 from [0:inf);
    parameter real c_match = 0;

    // zero-if servo, zif high: the loop gain is t0_db at dc and falls through one at f_hp, where the if path's
    // high-pass corner lies; f_servo_pole is the loop's second pole, and the servo holds the if pins at zif_offset
    parameter real f_hp = 30e3 from (0:inf);
    parameter real t0_db = 54 from (0:inf);
    parameter real f_servo_pole = 1e15 from (0:inf);
    parameter real zif_offset = 0;
    parameter real i_servo = 0 from [0:inf);

    // white noise referred to the rf pins, differential, in V^2/Hz
    parameter real input_noise = 0 from [0:inf);

    // unit impedance of the internal rc nodes
    parameter real r_unit = 1e3 from (0:inf);

    real enabled, terminated, servo_on, v_rf, u, i_rf, steer, i_if, v_rest;
    real t0, f_integrator, g_correction, i_correction;

    analog begin
        enabled = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / v_transition));
        terminated = 0.5 * (1 + tanh((V(match, vss) - V(vdd, vss) / 2) / v_transition));
        servo_on = enabled * 0.5 * (1 + tanh((V(zif, vss) - V(vdd, vss) / 2) / v_transition));

        // pin admittances
        I(rf_p, vss) <+ g_rf_p * V(rf_p, vss) + c_rf_p * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ g_rf_n * V(rf_n, vss) + c_rf_n * ddt(V(rf_n, vss));
        I(lo_p, vss) <+ g_lo_p * V(lo_p, vss) + c_lo_p * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ g_lo_n * V(lo_n, vss) + c_lo_n * ddt(V(lo_n, vss));

        // termination, with the thermal noise of its conductance; the noise comes through an internal node,
        // because a noise power that depends on a pin voltage silences the model's other noise in OpenVAF
        I(termination_noise, vss) <+ V(termination_noise, vss) / r_unit;
        I(termination_noise, vss) <+ white_noise(4 * `P_K * $temperature * g_match, "termination");
        I(rf_p, rf_n) <+ terminated * (g_match * V(rf_p, rf_n) + c_match * ddt(V(rf_p, rf_n)));
        I(rf_p, rf_n) <+ terminated * V(termination_noise, vss) / r_unit;

        // lo swing at the quad gates, one pole
        I(lo_gate, vss) <+ (V(lo_gate, vss) - lo_gain * V(lo_p, lo_n)) / r_unit;
        I(lo_gate, vss) <+ ddt(V(lo_gate, vss)) / (`M_TWO_PI * f_lo_pole * r_unit);

        // rf poles, with the input noise entering ahead of them
        v_rf = V(rf_p, rf_n);
        I(rf_pole_1, vss) <+ (V(rf_pole_1, vss) - v_rf) / r_unit;
        I(rf_pole_1, vss) <+ ddt(V(rf_pole_1, vss)) / (`M_TWO_PI * f_pole_1 * r_unit);
        I(rf_pole_1, vss) <+ white_noise(input_noise / (r_unit * r_unit), "input");
        I(rf_pole_2, vss) <+ (V(rf_pole_2, vss) - V(rf_pole_1, vss)) / r_unit;
        I(rf_pole_2, vss) <+ ddt(V(rf_pole_2, vss)) / (`M_TWO_PI * f_pole_2 * r_unit);
        I(rf_pole_3, vss) <+ (V(rf_pole_3, vss) - V(rf_pole_2, vss)) / r_unit;
        I(rf_pole_3, vss) <+ ddt(V(rf_pole_3, vss)) / (`M_TWO_PI * f_pole_3 * r_unit);

        // degeneration zero and third-order term
        u = V(rf_pole_3, vss) + ddt(V(rf_pole_3, vss)) / (`M_TWO_PI * f_zero);
        i_rf = gm * (u + k3 * u * u * u);

        // commutation by the quad
        steer = (1 - steer_tail) * tanh(V(lo_gate, vss) / v_steer) + steer_tail * tanh(V(lo_gate, vss) / v_steer_tail);
        i_if = enabled * i_rf * steer;

        // servo: a leaky integrator of the if difference at unit dc gain, then the second pole; the integrator's pole
        // puts the loop gain at one at f_hp, and its reference, raised by 1 / t0, holds the pins at zif_offset
        t0 = pow(10, t0_db / 20);
        f_integrator = f_hp / sqrt(t0 * t0 / (1 + pow(f_hp / f_servo_pole, 2)) - 1);
        I(servo_integrator, vss) <+ (V(servo_integrator, vss) - V(if_p, if_n) + zif_offset * (1 + 1 / t0)) / r_unit;
        I(servo_integrator, vss) <+ ddt(V(servo_integrator, vss)) / (`M_TWO_PI * f_integrator * r_unit);
        I(servo_pole, vss) <+ (V(servo_pole, vss) - V(servo_integrator, vss)) / r_unit;
        I(servo_pole, vss) <+ ddt(V(servo_pole, vss)) / (`M_TWO_PI * f_servo_pole * r_unit);
        // correction at the loads, which with the followers makes the loop gain t0 at dc
        g_correction = t0 / (2 * r_load * follower_gain);
        i_correction = servo_on * g_correction * V(servo_pole, vss);

        // loads, signal part only
        I(load_p, vss) <+ V(load_p, vss) / r_load + c_load * ddt(V(load_p, vss)) - i_if + i_correction;
        I(load_n, vss) <+ V(load_n, vss) / r_load + c_load * ddt(V(load_n, vss)) + i_if - i_correction;

        // source followers, which rest near vdd less a threshold in power-down
        v_rest = enabled * v_out + (1 - enabled) * v_out_power_down;
        I(if_p, vss) <+ (V(if_p, vss) - v_rest - follower_gain * V(load_p, vss)) / r_out + c_out * ddt(V(if_p, vss));
        I(if_n, vss) <+ (V(if_n, vss) - v_rest - follower_gain * V(load_n, vss)) / r_out + c_out * ddt(V(if_n, vss));

        I(vdd, vss) <+ enabled * i_supply + (1 - enabled) * i_power_down + servo_on * i_servo;
    end
endmodule
