// ----------------------------------------------------------------------------
// delta_guard.sv    real-number model of the protected sense input
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module delta_guard #(
    // Defaults are the tt figures of the model bench, commit 9434d7b, with
    // input_core extracted; the model bench overrides every one at its corner.

    // conditions
    parameter real temp_c              = 27.0,      // C
    parameter real extract_temp_c      = 27.0,      // C, of the clamp diode parameters
    parameter real time_step           = 1e-9,      // s
    parameter real ibias_nominal       = 10e-6,     // A
    parameter real supply_min_v        = 4.5,       // V

    // follower transfer
    parameter real offset_at_v         = 1.5,       // V, input where offset_v is taken
    parameter real offset_v            = 12.5e-6,   // V, out - in at offset_at_v
    parameter real gain                = 0.999987,  // V/V
    parameter real out_low_v           = 0.030,     // V above vss
    parameter real common_mode_drop_v  = 0.47,      // V below vdd, top of the input range
    parameter real loop_unity_hz       = 9.15e6,    // Hz, 10 pF load
    parameter real loop_margin_deg     = 81.5,      // deg

    // input network
    parameter real r_series_ohm        = 41.8e3,
    parameter real c_pad_f             = 0.224e-12,
    parameter real c_int_f             = 0.341e-12,

    // pad leakage, a floor plus a thermally activated part taken at 125 C
    parameter real leak_floor_a        = 26.9e-12,  // A at 0 V
    parameter real leak_floor_s        = 39.9e-12,  // A/V
    parameter real leak_hot_a          = -676e-12,  // A at 0 V, 125 C
    parameter real leak_hot_s          = 63.2e-12,  // A/V, 125 C
    parameter real leak_activation_ev  = 0.596,     // eV

    // diodes: saturation current, emission coefficient, series resistance
    parameter real vss_diode_is_a      = 1.64e-12,  // scr_down, VSS to pad
    parameter real vss_diode_n         = 1.356,
    parameter real vss_diode_rs_ohm    = 2.57,
    parameter real vdd_diode_is_a      = 4.01e-12,  // scr_up, pad to VDD
    parameter real vdd_diode_n         = 1.397,
    parameter real vdd_diode_rs_ohm    = 8.54,
    parameter real clamp_up_is_a       = 7.82e-16,  // D_up, IN_INT to VDD
    parameter real clamp_up_n          = 1.363,
    parameter real clamp_up_rs_ohm     = 0.0,
    parameter real clamp_down_is_a     = 5.37e-15,  // D_dn, VSS to IN_INT
    parameter real clamp_down_n        = 1.077,
    parameter real clamp_down_rs_ohm   = 0.0,

    // SCRs, pad to VSS and VDD to pad
    parameter real scr_down_trigger_v  = 10.90,
    parameter real scr_down_holding_v  = 3.204,
    parameter real scr_down_holding_a  = 1.26e-3,
    parameter real scr_down_on_ohm     = 1.171,
    parameter real scr_up_trigger_v    = 10.90,
    parameter real scr_up_holding_v    = 3.204,
    parameter real scr_up_holding_a    = 1.26e-3,
    parameter real scr_up_on_ohm       = 1.171
) (
    input  real pad,        // open-circuit voltage of the pad source
    input  real pad_rs,     // its resistance, ohm
    output real pad_v,      // pad voltage
    output real pad_i,      // current into the pad
    output real out,
    input  real vdd,
    input  real vss,
    input  real ibias,      // reference current into ibias
    output logic scr_down_on,
    output logic scr_up_on
);

    // ------------------------------------------------------------ constants
    localparam real boltzmann_ev = 8.617333e-5;
    localparam real band_gap_ev  = 1.12;
    localparam real kelvin       = 273.15;
    localparam real pi           = 3.14159265358979;
    localparam real hot_c        = 125.0;
    localparam real exp_limit    = 80.0;
    localparam real tolerance_v  = 1e-9;
    localparam int  iteration_limit = 100;

    localparam real kelvin_model   = temp_c + kelvin;
    localparam real kelvin_extract = extract_temp_c + kelvin;
    localparam real thermal_v      = boltzmann_ev * kelvin_model;

    // closed loop, 1 / (1 + s/w0 + s^2/(w0 p2)), from the crossing and the margin
    localparam real unity_w = 2.0 * pi * loop_unity_hz;
    localparam real margin  = loop_margin_deg * pi / 180.0;
    localparam real loop_w0 = unity_w / $sin(margin);
    localparam real loop_p2 = unity_w * $sin(margin) / $cos(margin);

    localparam real leak_scale = $exp(-leak_activation_ev / boltzmann_ev
                                 * (1.0 / kelvin_model - 1.0 / (hot_c + kelvin)));
    localparam real leak_a     = leak_floor_a + leak_scale * leak_hot_a;
    localparam real leak_s     = leak_floor_s + leak_scale * leak_hot_s;

    // ------------------------------------------------------------ junction law
    // Saturation current at temp_c from its value at extract_temp_c.
    function automatic real saturation(input real is_extract, input real n);
        return is_extract * $pow(kelvin_model / kelvin_extract, 3.0 / n)
            * $exp(band_gap_ev / (n * boltzmann_ev) * (1.0 / kelvin_extract - 1.0 / kelvin_model));
    endfunction

    localparam real vss_diode_is  = saturation(vss_diode_is_a, vss_diode_n);
    localparam real vdd_diode_is  = saturation(vdd_diode_is_a, vdd_diode_n);
    localparam real clamp_up_is   = saturation(clamp_up_is_a, clamp_up_n);
    localparam real clamp_down_is = saturation(clamp_down_is_a, clamp_down_n);

    // exp continued as a straight line past exp_limit, to keep Newton finite
    function automatic real limited_exp(input real x);
        if (x > exp_limit)
            return $exp(exp_limit) * (1.0 + x - exp_limit);
        return $exp(x);
    endfunction

    function automatic real limited_exp_slope(input real x);
        if (x > exp_limit)
            return $exp(exp_limit);
        return $exp(x);
    endfunction

    // Diode with series resistance, forward voltage v. The junction voltage is
    // found by Newton from v downwards, which converges without overshoot
    // because v = vj + rs is (exp(vj / n vt) - 1) is convex in vj.
    task automatic diode(input real v, input real is_a, input real n, input real rs,
                         output real current, output real slope);
        real nvt, vj, f, df, junction_g;
        nvt = n * thermal_v;
        vj = v;
        if (rs > 0.0 && v > 0.0) begin
            for (int k = 0; k < iteration_limit; k++) begin
                f  = vj + rs * is_a * (limited_exp(vj / nvt) - 1.0) - v;
                df = 1.0 + rs * is_a * limited_exp_slope(vj / nvt) / nvt;
                vj = vj - f / df;
                if (f / df < 1e-12)
                    break;
            end
        end
        current    = is_a * (limited_exp(vj / nvt) - 1.0);
        junction_g = is_a * limited_exp_slope(vj / nvt) / nvt;
        slope      = junction_g / (1.0 + rs * junction_g);
    endtask

    // ------------------------------------------------------------ SCR on-state
    // The on-state line passes through the holding point with slope 1 / on_ohm.
    function automatic real on_current(input real v, input real holding_v,
                                       input real holding_a, input real on_ohm);
        return holding_a + (v - holding_v) / on_ohm;
    endfunction

    // Fired at the trigger, released below the holding current.
    function automatic logic scr_state(input logic on, input real v, input real trigger_v,
                                       input real holding_v, input real holding_a,
                                       input real on_ohm);
        if (!on)
            return v >= trigger_v;
        return on_current(v, holding_v, holding_a, on_ohm) >= holding_a;
    endfunction

    // ------------------------------------------------------------ pad current
    task automatic pad_branches(input real v, output real current, output real slope);
        real i, g;
        current = leak_a + leak_s * v;
        slope   = leak_s;

        // scr_down: reverse diode below VSS, on-state above it
        diode(vss - v, vss_diode_is, vss_diode_n, vss_diode_rs_ohm, i, g);
        current -= i;
        slope   += g;
        if (scr_down_on) begin
            current += on_current(v - vss, scr_down_holding_v, scr_down_holding_a, scr_down_on_ohm);
            slope   += 1.0 / scr_down_on_ohm;
        end

        // scr_up: forward diode above VDD, on-state below it
        diode(v - vdd, vdd_diode_is, vdd_diode_n, vdd_diode_rs_ohm, i, g);
        current += i;
        slope   += g;
        if (scr_up_on) begin
            current -= on_current(vdd - v, scr_up_holding_v, scr_up_holding_a, scr_up_on_ohm);
            slope   += 1.0 / scr_up_on_ohm;
        end
    endtask

    task automatic internal_branches(input real v, output real current, output real slope);
        real i, g;
        diode(v - vdd, clamp_up_is, clamp_up_n, clamp_up_rs_ohm, i, g);
        current = i;
        slope   = g;
        diode(vss - v, clamp_down_is, clamp_down_n, clamp_down_rs_ohm, i, g);
        current -= i;
        slope   += g;
    endtask

    // ------------------------------------------------------------ state
    real v_int;
    real out_rate;
    bit  started;

    initial begin
        pad_v       = 0.0;
        pad_i       = 0.0;
        v_int       = 0.0;
        out         = 0.0;
        out_rate    = 0.0;
        scr_down_on = 1'b0;
        scr_up_on   = 1'b0;
        started     = 1'b0;
    end

    // ------------------------------------------------------------ one step
    // Backward Euler on the pad and IN_INT nodes, then the follower's
    // second-order response to IN_INT.
    localparam real series_g  = 1.0 / r_series_ohm;
    localparam real rate_gain = loop_w0 * loop_p2;

    // Inside the rails every diode is reverse biased by more than quiet_v and
    // carries its saturation current, so the network is linear and solved
    // directly. Newton runs only outside that window or with an SCR on.
    localparam real quiet_v   = 0.1;

    task automatic solve_network(input real source_g, input real c_pad_g, input real c_int_g,
                                 input real vp_old, input real vi_old,
                                 output real vp, output real vi);
        real ip, gp, ii, gi, f1, f2, j11, j12, j22, det, dvp, dvi;
        bit  converged;

        // linear solution with every diode at its saturation current
        j11 = c_pad_g + source_g + series_g + leak_s;
        j22 = c_int_g + series_g;
        det = j11 * j22 - series_g * series_g;
        f1  = c_pad_g * vp_old + source_g * pad - leak_a - (vss_diode_is - vdd_diode_is);
        f2  = c_int_g * vi_old - (clamp_down_is - clamp_up_is);
        vp  = (f1 * j22 + series_g * f2) / det;
        vi  = (j11 * f2 + series_g * f1) / det;
        if (!scr_down_on && !scr_up_on
                && vp - vdd < -quiet_v && vss - vp < -quiet_v
                && vi - vdd < -quiet_v && vss - vi < -quiet_v)
            return;

        vp = vp_old;
        vi = vi_old;
        converged = 1'b0;
        for (int k = 0; k < iteration_limit && !converged; k++) begin
            pad_branches(vp, ip, gp);
            internal_branches(vi, ii, gi);
            f1  = c_pad_g * (vp - vp_old) - source_g * (pad - vp) + series_g * (vp - vi) + ip;
            f2  = c_int_g * (vi - vi_old) - series_g * (vp - vi) + ii;
            j11 = c_pad_g + source_g + series_g + gp;
            j12 = -series_g;
            j22 = c_int_g + series_g + gi;
            det = j11 * j22 - j12 * j12;
            dvp = -(f1 * j22 - j12 * f2) / det;
            dvi = -(j11 * f2 - j12 * f1) / det;

            // Each step is held to 0.5 V to avoid a jump deep into a diode's exponential.
            if (dvp > 0.5)  dvp = 0.5;
            if (dvp < -0.5) dvp = -0.5;
            if (dvi > 0.5)  dvi = 0.5;
            if (dvi < -0.5) dvi = -0.5;
            vp += dvp;
            vi += dvi;
            converged = (dvp < tolerance_v && dvp > -tolerance_v
                      && dvi < tolerance_v && dvi > -tolerance_v);
        end
        if (!converged)
            $fatal(1, "delta_guard: no convergence at %0t with pad source %g V", $time, pad);
    endtask

    task automatic advance();
        real source_g, vp, vi, target;

        // The first step is a DC solution with both SCRs off, as an operating point.
        source_g = 1.0 / ((pad_rs > 1e-3) ? pad_rs : 1e-3);
        if (started)
            solve_network(source_g, c_pad_f / time_step, c_int_f / time_step, pad_v, v_int, vp, vi);
        else
            solve_network(source_g, 0.0, 0.0, pad_v, v_int, vp, vi);
        pad_i = source_g * (pad - vp);
        pad_v = vp;
        v_int = vi;

        scr_down_on = scr_state(scr_down_on, vp - vss, scr_down_trigger_v,
                                scr_down_holding_v, scr_down_holding_a, scr_down_on_ohm);
        scr_up_on   = scr_state(scr_up_on, vdd - vp, scr_up_trigger_v,
                                scr_up_holding_v, scr_up_holding_a, scr_up_on_ohm);

        // follower: linear inside its common-mode range, at VDD above it
        if (ibias < 0.5 * ibias_nominal || vdd - vss < supply_min_v)
            target = vss;
        else if (vi > vdd - common_mode_drop_v)
            target = vdd;
        else
            target = vi + offset_v + (gain - 1.0) * (vi - offset_at_v);
        if (target < vss + out_low_v)
            target = vss + out_low_v;
        if (started) begin
            out_rate = (out_rate + time_step * rate_gain * (target - out))
                     / (1.0 + time_step * loop_p2 + time_step * time_step * rate_gain);
            out = out + time_step * out_rate;
        end else begin
            out      = target;
            out_rate = 0.0;
            started  = 1'b1;
        end
    endtask

    // The step runs after every other event of its time slot, so a source
    // written at the same time is seen in this step.
    always begin
        #(time_step * 1e9);
        #0;
        advance();
    end

endmodule
