`include "constants.vams"
`include "disciplines.vams"

module tubular_tap(vdd, vss, vyp, vyn, vxp, vxn, outp, outn, range, settle, iref, enable);
    inout vdd, vss;
    input vyp, vyn, vxp, vxn, range, settle, iref, enable;
    output outp, outn;
    electrical vdd, vss, vyp, vyn, vxp, vxn, outp, outn, range, settle, iref, enable;

    // data below the high-pass, and the polynomial behind the pole
    electrical data_slow, product;

    // fitted per range by the model bench
    parameter real k_low = 0.07 from (0:inf);
    parameter real x_os_low = 0;
    parameter real c_xxy_low = 0;
    parameter real c_xyy_low = 0;
    parameter real c_xyyy_low = 0;
    parameter real c_xxxy_low = 0;
    parameter real c_xxxyyy_low = 0;
    parameter real f_lf_low = 50e3 from (0:inf);
    parameter real f_pole_low = 1.3e9 from (0:inf);
    parameter real noise_low = 8e-9 from [0:inf);

    parameter real k_high = 0.07 from (0:inf);
    parameter real x_os_high = 0;
    parameter real c_xxy_high = 0;
    parameter real c_xyy_high = 0;
    parameter real c_xyyy_high = 0;
    parameter real c_xxxy_high = 0;
    parameter real c_xxxyyy_high = 0;
    parameter real f_lf_high = 50e3 from (0:inf);
    parameter real f_pole_high = 1.3e9 from (0:inf);
    parameter real noise_high = 8e-9 from [0:inf);

    // operating point
    parameter real out_cm_drop = 0.275 from (0:inf);
    parameter real supply_current = 1.66e-3 from [0:inf);
    parameter real tau_reset_low = 0.2e-6 from (0:inf);
    parameter real tau_reset_high = 0.2e-6 from (0:inf);

    // design values
    parameter real weight_full_scale = 0.150 from (0:inf);
    parameter real data_full_scale_low = 0.250 from (0:inf);
    parameter real data_full_scale_high = 0.500 from (0:inf);
    parameter real r_load = 552 from (0:inf);
    parameter real c_fit_load = 100e-15 from [0:inf);
    parameter real r_iref_on = 5.46e3 from (0:inf);
    parameter real r_iref_off = 300 from (0:inf);
    parameter real v_soft = 0.01 from (0:inf);

    // internal nodes carry volts at 1 mS
    parameter real g_node = 1e-3 from (0:inf);

    real vdd_half, high, on, reset;
    real vy, x, y_low, y_high, p_low, p_high;
    real tau_lf, tau_pole_low, tau_pole_high, tau_pole;
    real f_load, shrink_low, shrink_high;
    real sink_cm, sink_diff;

    analog begin
        // pins at a cmos threshold of vdd/2, smoothed for newton
        vdd_half = V(vdd, vss) / 2;
        high = 0.5 * (1 + tanh((V(range, vss) - vdd_half) / v_soft));
        on = 0.5 * (1 + tanh((V(enable, vss) - vdd_half) / v_soft));
        reset = 0.5 * (1 + tanh((V(settle, vss) - vdd_half) / v_soft));

        // the fitted pole was seen through r_load into the fit's load, so that load's own pole is taken out
        f_load = 1 / (`M_TWO_PI * r_load * max(c_fit_load, 1e-30));
        shrink_low = 2 / (1 + pow(f_pole_low / f_load, 2)) - 1;
        shrink_high = 2 / (1 + pow(f_pole_high / f_load, 2)) - 1;
        if (shrink_low <= 0 || shrink_high <= 0)
            $fatal(1, "tubular_tap: f_pole must lie below the pole of r_load and c_fit_load (%g Hz)", f_load);
        tau_pole_low = sqrt(shrink_low) / (`M_TWO_PI * f_pole_low);
        tau_pole_high = sqrt(shrink_high) / (`M_TWO_PI * f_pole_high);
        tau_pole = (1 - high) * tau_pole_low + high * tau_pole_high;

        // data high-pass, at the reset time constant while settle is high
        tau_lf = 1 / ((1 - reset) * `M_TWO_PI * ((1 - high) * f_lf_low + high * f_lf_high)
                      + reset * ((1 - high) / tau_reset_low + high / tau_reset_high));
        vy = V(vyp, vyn);
        I(data_slow) <+ g_node * (V(data_slow) - vy);
        I(data_slow) <+ g_node * tau_lf * ddt(V(data_slow));

        // polynomial of each range
        x = V(vxp, vxn) / weight_full_scale;
        y_low = (vy - V(data_slow)) / data_full_scale_low;
        y_high = (vy - V(data_slow)) / data_full_scale_high;
        p_low = k_low * ((x - x_os_low) * y_low + c_xxy_low * x * x * y_low + c_xyy_low * x * y_low * y_low
                         + c_xyyy_low * x * pow(y_low, 3) + c_xxxy_low * pow(x, 3) * y_low
                         + c_xxxyyy_low * pow(x, 3) * pow(y_low, 3));
        p_high = k_high * ((x - x_os_high) * y_high + c_xxy_high * x * x * y_high + c_xyy_high * x * y_high * y_high
                           + c_xyyy_high * x * pow(y_high, 3) + c_xxxy_high * pow(x, 3) * y_high
                           + c_xxxyyy_high * pow(x, 3) * pow(y_high, 3));

        // output pole, with the white noise ahead of it
        I(product) <+ g_node * (V(product) - on * ((1 - high) * p_low + high * p_high));
        I(product) <+ g_node * tau_pole * ddt(V(product));
        I(product) <+ white_noise(on * g_node * g_node * ((1 - high) * noise_low * noise_low
                                                          + high * noise_high * noise_high), "output");

        // load resistors to vdd, sinks for the common mode and the signal
        sink_cm = on * out_cm_drop / r_load;
        sink_diff = V(product) / (2 * r_load);
        I(vdd, outp) <+ V(vdd, outp) / r_load;
        I(vdd, outn) <+ V(vdd, outn) / r_load;
        I(outp, vss) <+ sink_cm - sink_diff;
        I(outn, vss) <+ sink_cm + sink_diff;

        // rest of the supply current
        if (supply_current < 2 * out_cm_drop / r_load)
            $fatal(1, "tubular_tap: supply_current is below the loads' share, 2 out_cm_drop / r_load");
        I(vdd, vss) <+ on * (supply_current - 2 * out_cm_drop / r_load);

        // reference pin, the diode's voltage at 50 ua while enabled and the pull-down switch while disabled
        I(iref, vss) <+ V(iref, vss) * (on / r_iref_on + (1 - on) / r_iref_off);
    end
endmodule
