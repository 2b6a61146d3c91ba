`include "disciplines.vams"
`include "constants.vams"

module nipox_osc_model(rfp, rfn, en, c0, c1, c2, c3, c4, vtune, vddc, vss);
    inout rfp, rfn;
    input en, c0, c1, c2, c3, c4, vtune, vddc;
    inout vss;
    electrical rfp, rfn, en, c0, c1, c2, c3, c4, vtune, vddc, vss;

    // tank voltage (differential) and coil current, the current held as a voltage at 1 A/V
    electrical tank, coil;

    // tank
    parameter real l_nh = 1.0 from (0:inf);
    parameter real c_tank_ff = 3033.0 from (0:inf);
    parameter real c_core_ff = 887.0 from [0:inf);
    parameter real c_core_slope_ff_per_v = 0.0;
    parameter real r_tank_ohm = 200.0 from (0:inf);

    // trim bank, one capacitance a bit
    parameter real c_bit0_ff = 23.54 from [0:inf);
    parameter real c_bit1_ff = 47.08 from [0:inf);
    parameter real c_bit2_ff = 94.17 from [0:inf);
    parameter real c_bit3_ff = 188.34 from [0:inf);
    parameter real c_bit4_ff = 376.68 from [0:inf);

    // varactor, a tanh step about its inversion edge, zero at the reference
    parameter real vtune_ref_v = 0.9;
    parameter real c_var_ff = 8.0;
    parameter real v_var_v = 0.9;
    parameter real w_var_v = 0.2 from (0:inf);

    // limit
    parameter real amp_v = 1.11 from (0:inf);
    parameter real amp_slope = 0.9;
    parameter real vddc_ref_v = 1.2 from (0:inf);
    parameter real amp_min_v = 0.01 from (0:inf);
    parameter real limit_gain = 6.0 from (0:inf);

    // enable, start and ring-down
    parameter real i_kick_ua = 100.0;
    parameter real r_off_ohm = 50.0 from (0:inf);
    parameter real v_logic_v = 0.05 from (0:inf);

    // output network
    parameter real r_out_ohm = 50.0 from (0:inf);
    parameter real r_load_ohm = 50.0 from (0:inf);
    parameter real v_out_cm_v = 0.0;

    real half, on, b0, b1, b2, b3, b4, c_bank, c_var, l, c, vt, vs, amp, energy, g_tank, g_active, gain;

    analog begin
        // logic levels
        half = V(vddc, vss) / 2;
        on = 0.5 * (1 + tanh((V(en, vss) - half) / v_logic_v));
        b0 = 0.5 * (1 + tanh((V(c0, vss) - half) / v_logic_v));
        b1 = 0.5 * (1 + tanh((V(c1, vss) - half) / v_logic_v));
        b2 = 0.5 * (1 + tanh((V(c2, vss) - half) / v_logic_v));
        b3 = 0.5 * (1 + tanh((V(c3, vss) - half) / v_logic_v));
        b4 = 0.5 * (1 + tanh((V(c4, vss) - half) / v_logic_v));

        // capacitance
        c_bank = b0 * c_bit0_ff + b1 * c_bit1_ff + b2 * c_bit2_ff + b3 * c_bit3_ff + b4 * c_bit4_ff;
        c_var = c_var_ff * (tanh((V(vtune, vss) - v_var_v) / w_var_v) - tanh((vtune_ref_v - v_var_v) / w_var_v));
        c = 1e-15 * (c_tank_ff + c_bank + c_var + on * (c_core_ff + c_core_slope_ff_per_v * (V(vddc, vss) - vddc_ref_v)));
        l = 1e-9 * l_nh;

        // limited amplitude
        amp = max(amp_v + amp_slope * (V(vddc, vss) - vddc_ref_v), amp_min_v);

        // Limiting on the tank's stored energy rather than on the instantaneous voltage keeps
        // the active current free of harmonics, so the running frequency is the LC resonance.
        vt = V(tank, vss);
        energy = (c * vt * vt + l * V(coil, vss) * V(coil, vss)) / (c * amp * amp);
        g_tank = 1 / r_tank_ohm;
        g_active = on * g_tank * (1 + limit_gain * (1 - energy));

        // tank
        I(tank, vss) <+ ddt(c * vt);
        I(tank, vss) <+ V(coil, vss);
        I(coil, vss) <+ ddt(l * V(coil, vss)) - vt;
        I(tank, vss) <+ (g_tank - g_active + (1 - on) / r_off_ohm) * vt;

        // turn-on step
        I(tank, vss) <+ -1e-6 * i_kick_ua * on;

        // output, scaled so that the nominal load sees the tank amplitude
        gain = (r_out_ohm + r_load_ohm) / r_load_ohm;
        vs = 0.5 * gain * vt;
        I(rfp, vss) <+ (V(rfp, vss) - v_out_cm_v - vs) / (r_out_ohm / 2);
        I(rfn, vss) <+ (V(rfn, vss) - v_out_cm_v + vs) / (r_out_ohm / 2);
    end
endmodule
