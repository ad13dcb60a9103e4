// ----------------------------------------------------------------------------
// delta_guard.sv    event-driven real-number model of the sense input
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module delta_guard #(
    // Defaults are the tt figures of the model bench with input_core
    // extracted; the model bench overrides every one at its corner.

    // conditions
    parameter real temp_c              = 27.0,       // C
    parameter real extract_temp_c      = 27.0,       // C, of the diode parameters
    parameter real ibias_nominal       = 10e-6,      // A
    parameter real supply_min_v        = 4.5,        // V
    parameter real tolerance_v         = 10e-6,      // V, outputs on their chords between points

    // follower transfer
    parameter real offset_at_v         = 1.5,        // V, input where offset_v is taken
    parameter real offset_v            = 1.511e-06,  // V, out - in at offset_at_v
    parameter real gain                = 0.999988,   // V/V
    parameter real curvature           = 1.162e-05,  // 1/V, about offset_at_v
    parameter real out_low_v           = 0.02528,    // V above vss, floor of the output
    parameter real knee_low_v          = 0.01609,    // V, rounding of the floor

    // rise limit past the knee of the input range
    parameter real rise_limit_at_v     = 4.254,      // V, output at the knee
    parameter real rise_wall_rate      = 1.429e+05,  // V/s at the knee, e-fold over rise_wall_v
    parameter real rise_wall_v         = 0.007899,   // V
    parameter real rise_tail_rate      = 7564,       // V/s at the knee, e-fold over rise_tail_v
    parameter real rise_tail_v         = 0.04587,    // V
    parameter real rise_drive_v        = 0.03728,    // V, scale of the drive in tanh

    // follower loop: T(s) = wu (1 + s/wz) / (s (1 + s/wp)), slewing at the integrator
    parameter real loop_unity_hz       = 1.07e+07,   // Hz, 10 pF load
    parameter real loop_pole_hz        = 8.029e+06,  // Hz
    parameter real loop_zero_hz        = 1.126e+07,  // Hz
    parameter real slew_rise           = 7.75e+06,   // V/s
    parameter real slew_fall           = 8.933e+06,  // V/s
    parameter real slew_rise_coupling  = 0.02103,    // V/V, share of the IN_INT move taken while slewing
    parameter real slew_fall_coupling  = 0.07337,    // V/V

    // input network
    parameter real r_series_ohm        = 4.184e+04,
    parameter real c_pad_f             = 4.027e-13,
    parameter real c_int_f             = 3.31e-13,

    // pad leakage, a floor plus a thermally activated part taken at 125 C
    parameter real leak_floor_a        = 3.963e-11,  // A at 0 V
    parameter real leak_floor_s        = 4.932e-11,  // A/V
    parameter real leak_hot_a          = -6.941e-10, // A at 0 V, 125 C
    parameter real leak_hot_s          = 6.338e-11,  // A/V, 125 C
    parameter real leak_activation_ev  = 0.6043,     // eV

    // diodes: each path is v = n vt ln(1 + i/is) + i r. An SCR diode is three
    // paths in parallel, forward only: the bare junction, then the well
    // junction and the trigger transistor behind the well resistors.
    parameter real vss_diode_is_a          = 1.286e-15,  // scr_down, VSS to pad
    parameter real vss_diode_n             = 1.363,
    parameter real vss_diode_rs_ohm        = 0,
    parameter real vss_diode_well_is_a     = 1.565e-13,
    parameter real vss_diode_well_n        = 1.166,
    parameter real vss_diode_well_ohm      = 878.9,
    parameter real vss_diode_trigger_is_a  = 3.143e-11,
    parameter real vss_diode_trigger_n     = 2.071,
    parameter real vss_diode_trigger_ohm   = 2.654e+04,
    parameter real vdd_diode_is_a          = 1.046e-15,  // scr_up, pad to VDD, guard on
    parameter real vdd_diode_n             = 1.354,
    parameter real vdd_diode_rs_ohm        = 6.07,
    parameter real vdd_diode_well_is_a     = 4.503e-13,
    parameter real vdd_diode_well_n        = 1.202,
    parameter real vdd_diode_well_ohm      = 382.8,
    parameter real vdd_diode_trigger_is_a  = 8.362e-10,
    parameter real vdd_diode_trigger_n     = 3.221,
    parameter real vdd_diode_trigger_ohm   = 300.1,
    parameter real clamp_up_is_a           = 7.823e-16,  // D_up, IN_INT to VDD
    parameter real clamp_up_n              = 1.363,
    parameter real clamp_up_rs_ohm         = 0,
    parameter real clamp_down_is_a         = 5.373e-15,  // D_dn, VSS to IN_INT
    parameter real clamp_down_n            = 1.077,
    parameter real clamp_down_rs_ohm       = 0,

    // SCRs, pad to VSS and VDD to pad
    parameter real scr_down_trigger_v  = 10.9,
    parameter real scr_down_holding_v  = 3.204,
    parameter real scr_down_holding_a  = 0.001259,
    parameter real scr_down_on_ohm     = 1.171,
    parameter real scr_up_trigger_v    = 10.9,
    parameter real scr_up_holding_v    = 3.241,
    parameter real scr_up_holding_a    = 0.001413,
    parameter real scr_up_on_ohm       = 1.13,

    // supply_sense, and the coupled trigger of scr_up while it lags
    parameter real sense_tau_s         = 5.527e-06,  // s
    parameter real sense_on_fraction   = 0.748,      // of VDD, guard on above it
    parameter real scr_up_ramp_trigger_v = 5.885,    // V, on a 1.2 V/ns ramp
    parameter real scr_up_ramp_rate    = 1.2e9       // V/s, the ramp it was taken on
) (
    input  real pad,        // open-circuit voltage of the pad source
    input  real pad_slope,  // its slope until its next change, V/s
    input  real pad_rs,     // its resistance, ohm
    output real pad_v,      // pad voltage
    output real pad_v_slope,
    output real pad_i,      // current into the pad
    output real pad_i_slope,
    output real out,
    output real out_slope,  // V/s until the next change of out
    input  real vdd,
    input  real vss,
    input  real ibias,      // reference current into ibias
    output logic scr_down_on,
    output logic scr_up_on,
    output real settled     // lagging copy of VDD in supply_sense
);

    // ------------------------------------------------------------ constants
    localparam real boltzmann_ev = 8.617333e-5;
    localparam real band_gap_ev  = 1.12;
    localparam real kelvin       = 273.15;
    localparam real pi           = 3.14159265358979;
    localparam real hot_c        = 125.0;
    localparam real exp_limit    = 80.0;
    localparam real newton_v     = 1e-9;
    localparam int  iteration_limit = 100;
    localparam real quiet_v      = 0.1;
    localparam real linear_v     = 0.1 * tolerance_v;
    localparam real shortest_s   = 1e-12;
    localparam real longest_s    = 1.0;

    localparam real kelvin_model   = temp_c + kelvin;
    localparam real kelvin_extract = extract_temp_c + kelvin;
    localparam real thermal_v      = boltzmann_ev * kelvin_model;

    localparam real unity_w = 2.0 * pi * loop_unity_hz;
    localparam real pole_w  = 2.0 * pi * loop_pole_hz;
    localparam real zero_w  = 2.0 * pi * loop_zero_hz;

    localparam real leak_scale = $exp(-leak_activation_ev / boltzmann_ev
                                 * (1.0 / kelvin_model - 1.0 / (hot_c + kelvin)));
    localparam real leak_a     = leak_floor_a + leak_scale * leak_hot_a;
    localparam real leak_s     = leak_floor_s + leak_scale * leak_hot_s;

    localparam real series_g   = 1.0 / r_series_ohm;

    // follower: [v1 out]' = A_f [v1 out] + B_f u
    localparam real fa11 = 0.0;
    localparam real fa12 = -unity_w;
    localparam real fa21 = pole_w;
    localparam real fa22 = -pole_w - pole_w * unity_w / zero_w;
    localparam real fb_a = unity_w;
    localparam real fb_b = pole_w * unity_w / zero_w;

    // ------------------------------------------------------------ junction law
    function automatic real saturation(input real is_extract, input real n);
        return is_extract * $pow(kelvin_model / kelvin_extract, 3.0 / n)
            * $exp(band_gap_ev / (n * boltzmann_ev) * (1.0 / kelvin_extract - 1.0 / kelvin_model));
    endfunction

    localparam real vss_diode_is  = saturation(vss_diode_is_a, vss_diode_n);
    localparam real vss_well_is   = saturation(vss_diode_well_is_a, vss_diode_well_n);
    localparam real vss_trigger_is = saturation(vss_diode_trigger_is_a, vss_diode_trigger_n);
    localparam real vdd_diode_is  = saturation(vdd_diode_is_a, vdd_diode_n);
    localparam real vdd_well_is   = saturation(vdd_diode_well_is_a, vdd_diode_well_n);
    localparam real vdd_trigger_is = saturation(vdd_diode_trigger_is_a, vdd_diode_trigger_n);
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

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real larger(input real x, input real y);
        return (x > y) ? x : y;
    endfunction

    // e^x for x <= 0, taken as zero far down, where the library's exp
    // spends its time on underflow
    function automatic real decay(input real x);
        return (x < -80.0) ? 0.0 : $exp(x);
    endfunction

    function automatic real softplus(input real x);
        if (x > 30.0)
            return x + decay(-x);
        if (x < -30.0)
            return decay(x);
        return $ln(1.0 + $exp(x));
    endfunction

    // One path, forward voltage v. With y = i + is and w = r y / (n vt),
    // w + ln w = L; Newton in t = ln w starts at the top of its bracket, ln L
    // or L, and since e^t + t is convex it falls onto the root without passing it.
    // Reverse currents are too small to drop anything across r.
    task automatic junction(input real v, input real is_a, input real n, input real r,
                            output real current, output real slope);
        real nvt, level, t, e, step, y;
        current = 0.0;
        slope   = 0.0;
        if (is_a <= 0.0)
            return;
        nvt = n * thermal_v;
        if (r <= 0.0 || v <= 0.0) begin
            current = is_a * (limited_exp(v / nvt) - 1.0);
            slope   = is_a * limited_exp_slope(v / nvt) / nvt;
            return;
        end
        level = (v + is_a * r) / nvt + $ln(is_a * r / nvt);
        t = (level > 1.0) ? $ln(level) : level;
        for (int k = 0; k < iteration_limit; k++) begin
            e    = $exp(t);
            step = (e + t - level) / (e + 1.0);
            t   -= step;
            if (step < 1e-13)
                break;
        end
        y       = nvt * $exp(t) / r;
        current = y - is_a;
        slope   = 1.0 / (r + nvt / y);
    endtask

    task automatic scr_diode(input real v,
                             input real is_a, input real n, input real rs,
                             input real well_is, input real well_n, input real well_ohm,
                             input real trigger_is, input real trigger_n, input real trigger_ohm,
                             output real current, output real slope);
        real i, g;
        current = 0.0;
        slope   = 0.0;

        // The pad's reverse currents are in the leakage law, and the fitted
        // saturation currents of the well paths are no junction's own.
        if (v <= 0.0)
            return;
        junction(v, is_a, n, rs, current, slope);
        junction(v, well_is, well_n, well_ohm, i, g);
        current += i;
        slope   += g;
        junction(v, trigger_is, trigger_n, trigger_ohm, i, g);
        current += i;
        slope   += g;
    endtask

    // ------------------------------------------------------------ SCR on-state
    function automatic real on_current(input real v, input real holding_v,
                                       input real holding_a, input real on_ohm);
        return holding_a + (v - holding_v) / on_ohm;
    endfunction

    // ------------------------------------------------------------ state
    // The state is held at state_time (s); outputs show it.
    real  state_time;
    real  vp, vi, v1, vo, sense_v;
    logic down_on, up_on;
    bit   started = 1'b0;

    // pad source in force since source_time
    real  source_v, source_slope, source_time, source_ohm;

    int   seg_kind;     // segment follower: 0 linear, 1 slewing up, -1 down
    real  seg_ug, seg_u0; // tangent of the transfer, u = seg_ug vi + seg_u0

    // inputs seen at the last point
    real  supply_v, ground_v, bias_a;

    // ------------------------------------------------------------ branches
    task automatic pad_branches(input real v, output real current, output real slope);
        real i, g;
        current = leak_a + leak_s * v;
        slope   = leak_s;
        scr_diode(ground_v - v, vss_diode_is, vss_diode_n, vss_diode_rs_ohm,
                  vss_well_is, vss_diode_well_n, vss_diode_well_ohm,
                  vss_trigger_is, vss_diode_trigger_n, vss_diode_trigger_ohm, i, g);
        current -= i;
        slope   += g;
        if (down_on) begin
            current += on_current(v - ground_v, scr_down_holding_v, scr_down_holding_a,
                                  scr_down_on_ohm);
            slope   += 1.0 / scr_down_on_ohm;
        end
        scr_diode(v - supply_v, vdd_diode_is, vdd_diode_n, vdd_diode_rs_ohm,
                  vdd_well_is, vdd_diode_well_n, vdd_diode_well_ohm,
                  vdd_trigger_is, vdd_diode_trigger_n, vdd_diode_trigger_ohm, i, g);
        current += i;
        slope   += g;
        if (up_on) begin
            current -= on_current(supply_v - v, scr_up_holding_v, scr_up_holding_a,
                                  scr_up_on_ohm);
            slope   += 1.0 / scr_up_on_ohm;
        end
    endtask

    task automatic internal_branches(input real v, output real current, output real slope);
        real i, g;
        junction(v - supply_v, clamp_up_is, clamp_up_n, clamp_up_rs_ohm, i, g);
        current = i;
        slope   = g;
        junction(ground_v - v, clamp_down_is, clamp_down_n, clamp_down_rs_ohm, i, g);
        current -= i;
        slope   += g;
    endtask

    // ------------------------------------------------------------ follower transfer
    function automatic bit powered();
        return bias_a >= 0.5 * ibias_nominal && supply_v - ground_v >= supply_min_v;
    endfunction

    function automatic real line_of(input real v);
        return v + offset_v + (gain - 1.0) * (v - offset_at_v)
            + curvature * (v - offset_at_v) * (v - offset_at_v);
    endfunction

    // Above the input range the DC level is the supply; how fast the output
    // gets there is set by rise_rate.
    function automatic real transfer(input real v);
        real low, floor_v;
        if (!powered())
            return ground_v;
        low     = ground_v + out_low_v;
        floor_v = low + knee_low_v * softplus((line_of(v) - low) / knee_low_v);
        return (floor_v < supply_v) ? floor_v : supply_v;
    endfunction

    // ------------------------------------------------------------ rise limit
    // Past the knee the tail PMOS leaves saturation, and the output climbs
    // only as fast as the falling tail current slews it: a rate of out alone
    // once the drive is large, tanh(drive / rise_drive_v) of it below.
    function automatic real rise_ceiling(input real o);
        real wall, tail;
        wall = -(o - rise_limit_at_v) / rise_wall_v;
        tail = -(o - rise_limit_at_v) / rise_tail_v;
        if (wall > exp_limit || tail > exp_limit)
            return $exp(exp_limit);
        return rise_wall_rate * $exp(wall) + rise_tail_rate * $exp(tail);
    endfunction

    function automatic real rise_rate(input real o, input real drive);
        if (drive <= 0.0)
            return 0.0;
        return rise_ceiling(o) * $tanh(drive / rise_drive_v);
    endfunction

    // The limit binds only where it falls below both the slew rate and the
    // loop's own rate at the drive that saturates the tanh, with a factor
    // of 2 to spare.
    function automatic bit rise_limited(input real o);
        return rise_ceiling(o) < 2.0 * larger(slew_rise, unity_w * rise_drive_v);
    endfunction

    // Backward Euler of out' = rise_rate(out, u - out) over h from o0, by
    // bisection: the step is monotonic in out and bracketed by o0 and u.
    function automatic real rise_step(input real o0, input real u, input real h);
        real low, high, middle;
        low  = o0;
        high = u;
        for (int k = 0; k < 60 && high - low > 1e-13; k++) begin
            middle = 0.5 * (low + high);
            if (middle - o0 - h * rise_rate(middle, u - middle) > 0.0)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------ scr states
    task automatic pad_rate(input real t, output real rate);
        real e, ip, gp;
        e = source_v + source_slope * (t - source_time);
        pad_branches(vp, ip, gp);
        rate = ((e - vp) / source_ohm - series_g * (vp - vi) - ip) / c_pad_f;
    endtask

    function automatic bit sense_lags();
        return sense_v - ground_v < sense_on_fraction * (supply_v - ground_v);
    endfunction

    // While supply_sense lags VDD the coupling of scr_up is live, and an edge
    // as fast as its ramp fires it at the lower ramp trigger.
    task automatic scr_fires(input real t, output bit down, output bit up);
        real rate;
        pad_rate(t, rate);
        down = vp - ground_v >= scr_down_trigger_v;
        up   = supply_v - vp >= scr_up_trigger_v
            || (sense_lags() && supply_v - vp >= scr_up_ramp_trigger_v
                && -rate >= scr_up_ramp_rate);
    endtask

    task automatic update_scrs(input real t);
        bit down, up;
        scr_fires(t, down, up);
        if (!down_on)
            down_on = down;
        else
            down_on = on_current(vp - ground_v, scr_down_holding_v, scr_down_holding_a,
                                 scr_down_on_ohm) >= scr_down_holding_a;
        if (!up_on)
            up_on = up;
        else
            up_on = on_current(supply_v - vp, scr_up_holding_v, scr_up_holding_a,
                               scr_up_on_ohm) >= scr_up_holding_a;
    endtask

    // ------------------------------------------------------------ regions
    function automatic real follower_rate(input real input_v, input real output_v);
        return unity_w * (transfer(input_v) - output_v);
    endfunction

    function automatic bit network_quiet(input real p, input real n);
        return !down_on && !up_on
            && p - supply_v < -quiet_v && ground_v - p < -quiet_v
            && n - supply_v < -quiet_v && ground_v - n < -quiet_v;
    endfunction

    // A segment can start here: the network is quiet, and the follower either
    // slews or is linear on its line. Kind 2 is a follower held by the rise
    // limit, which only stepping follows.
    function automatic int follower_kind(input real n, input real o);
        real rate;
        rate = follower_rate(n, o);
        if (rate < -slew_fall)
            return -1;
        if (rise_limited(o))
            return 2;
        if (rate > slew_rise)
            return 1;
        return 0;
    endfunction

    // A linear segment follows the tangent of the transfer at its start, as
    // long as the transfer stays within tolerance_v of it.
    function automatic bit can_segment(input real p, input real n, input real o);
        return network_quiet(p, n) && follower_kind(n, o) != 2;
    endfunction

    function automatic bit segment_holds(input real p, input real n, input real o);
        if (!network_quiet(p, n) || follower_kind(n, o) != seg_kind)
            return 1'b0;
        return seg_kind != 0 || magnitude(transfer(n) - seg_ug * n - seg_u0) < tolerance_v;
    endfunction

    // ------------------------------------------------------------ linear segment
    // Inside the rails each clamp diode carries its saturation current and
    // each SCR diode none, the transfer is its line and the integrator does
    // not slew, so the four states follow x' = A x + b0 + b1 t exactly: the
    // network's two real modes drive the follower, whose own response is
    // e^(A_f t).
    real seg_p0p, seg_p0i, seg_p1p, seg_p1i;      // network affine part
    real seg_l1, seg_l2;                           // network modes
    real seg_r1p, seg_r1i, seg_r2p, seg_r2i;       // their amplitudes
    real seg_q0a, seg_q0b, seg_q1a, seg_q1b;       // follower affine part
    real seg_e1a, seg_e1b, seg_e2a, seg_e2b;       // follower response to the modes
    real seg_ha, seg_hb;                           // follower's own transient
    real seg_origin;                               // state_time at the start
    real seg_rate, seg_level, seg_a0, seg_o0;      // slewing follower
    real seg_s1a, seg_s2a, seg_s1b, seg_s2b;       // its share of the network modes

    task automatic solve2(input real a11, input real a12, input real a21, input real a22,
                          input real y1, input real y2, output real x1, output real x2);
        real det;
        det = a11 * a22 - a12 * a21;
        if (det == 0.0)
            $fatal(1, "delta_guard: singular 2 x 2 system at %0t", $time);
        x1 = (a22 * y1 - a12 * y2) / det;
        x2 = (a11 * y2 - a21 * y1) / det;
    endtask

    task automatic start_segment();
        real gs, a11, a12, a21, a22, b0p, b0i, b1p, tr, det, disc, root, dp, di;
        real ug, u0, u1, share;
        gs  = 1.0 / source_ohm;
        a11 = -(gs + series_g + leak_s) / c_pad_f;
        a12 = series_g / c_pad_f;
        a21 = series_g / c_int_f;
        a22 = -series_g / c_int_f;
        b0p = (gs * (source_v + source_slope * (state_time - source_time)) - leak_a) / c_pad_f;
        b1p = gs * source_slope / c_pad_f;
        b0i = (clamp_up_is - clamp_down_is) / c_int_f;

        // affine part: A P1 = -b1, A P0 = P1 - b0
        solve2(a11, a12, a21, a22, -b1p, 0.0, seg_p1p, seg_p1i);
        solve2(a11, a12, a21, a22, seg_p1p - b0p, seg_p1i - b0i, seg_p0p, seg_p0i);

        // two real modes of the RC network
        tr   = a11 + a22;
        det  = a11 * a22 - a12 * a21;
        disc = 0.25 * tr * tr - det;
        if (disc <= 0.0)
            $fatal(1, "delta_guard: network modes are not real at %0t", $time);
        root   = $sqrt(disc);
        seg_l1 = 0.5 * tr + root;
        seg_l2 = 0.5 * tr - root;
        dp = vp - seg_p0p;
        di = vi - seg_p0i;
        seg_r1p = ((a11 - seg_l2) * dp + a12 * di) / (seg_l1 - seg_l2);
        seg_r1i = (a21 * dp + (a22 - seg_l2) * di) / (seg_l1 - seg_l2);
        seg_r2p = dp - seg_r1p;
        seg_r2i = di - seg_r1i;

        // follower input u = ug vi + u0, the tangent of the transfer here
        ug = (transfer(vi + 1e-6) - transfer(vi - 1e-6)) / 2e-6;
        u0 = transfer(vi) - ug * vi;
        seg_ug = ug;
        seg_u0 = u0;

        // affine part from U0 + U1 t
        u1 = ug * seg_p1i;
        solve2(fa11, fa12, fa21, fa22, -fb_a * u1, -fb_b * u1,
               seg_q1a, seg_q1b);
        u0 = ug * seg_p0i + u0;
        solve2(fa11, fa12, fa21, fa22,
               seg_q1a - fb_a * u0, seg_q1b - fb_b * u0, seg_q0a, seg_q0b);

        // each network mode, (l I - A_f) e = B_f ug r
        solve2(seg_l1 - fa11, -fa12, -fa21, seg_l1 - fa22,
               fb_a * ug * seg_r1i, fb_b * ug * seg_r1i, seg_e1a, seg_e1b);
        solve2(seg_l2 - fa11, -fa12, -fa21, seg_l2 - fa22,
               fb_a * ug * seg_r2i, fb_b * ug * seg_r2i, seg_e2a, seg_e2b);

        // While slewing, v1 ramps at the slew rate and out follows it through
        // the pole and zero, out' = wp (v1 - out) + (wp/wz) v1'. Charge that
        // the moving input drives onto the tail of the input pair passes
        // through the conducting side into Cc, so v1 also takes a share of
        // every move of IN_INT.
        seg_kind  = follower_kind(vi, vo);
        share     = (seg_kind > 0) ? slew_rise_coupling : slew_fall_coupling;
        seg_rate  = ((seg_kind > 0) ? slew_rise : -slew_fall) + share * seg_p1i;
        seg_s1a   = share * seg_r1i;
        seg_s2a   = share * seg_r2i;
        seg_s1b   = seg_s1a * (pole_w + pole_w / zero_w * seg_l1);
        seg_s2b   = seg_s2a * (pole_w + pole_w / zero_w * seg_l2);
        seg_a0    = v1 - seg_s1a - seg_s2a;
        seg_level = seg_a0 - seg_rate / pole_w + seg_rate / zero_w;
        seg_o0    = vo;
        seg_ha = v1 - seg_q0a - seg_e1a - seg_e2a;
        seg_hb = vo - seg_q0b - seg_e1b - seg_e2b;
        seg_origin = state_time;
    endtask

    // e^(A_f t) applied to (ha, hb)
    task automatic follower_response(input real t, input real ha, input real hb,
                                     output real ya, output real yb);
        real sigma, disc, root, c, s, fast, slow, ma, mb;
        sigma = 0.5 * (fa11 + fa22);
        disc  = 0.25 * (fa11 - fa22) * (fa11 - fa22) + fa12 * fa21;

        // cosh and sinh are formed from the two decays, which cannot overflow
        if (disc > 1e-12 * sigma * sigma) begin
            root = $sqrt(disc);
            fast = decay((sigma - root) * t);
            slow = decay((sigma + root) * t);
            c = 0.5 * (slow + fast);
            s = 0.5 * (slow - fast) / root;
        end else if (disc < -1e-12 * sigma * sigma) begin
            root = $sqrt(-disc);
            c = decay(sigma * t);
            s = c * $sin(root * t) / root;
            c = c * $cos(root * t);
        end else begin
            c = decay(sigma * t);
            s = t * c;
        end
        ma = (fa11 - sigma) * ha + fa12 * hb;
        mb = fa21 * ha + (fa22 - sigma) * hb;
        ya = c * ha + s * ma;
        yb = c * hb + s * mb;
    endtask

    // (e^(l t) - e^(-wp t)) / (l + wp), out's answer to a mode of v1 while
    // slewing; a series is taken where a network mode lies on the pole
    function automatic real slew_mode(input real l, input real t);
        real x;
        x = (l + pole_w) * t;
        if (x < 1e-4 && x > -1e-4)
            return t * decay(-pole_w * t) * (1.0 + x / 2.0 + x * x / 6.0);
        return (decay(l * t) - decay(-pole_w * t)) / (l + pole_w);
    endfunction

    // state of the segment t seconds after its start
    task automatic segment_at(input real t, output real p, output real n,
                              output real a, output real o);
        real k1, k2, ha, hb;
        k1 = decay(seg_l1 * t);
        k2 = decay(seg_l2 * t);
        p = seg_p0p + seg_p1p * t + seg_r1p * k1 + seg_r2p * k2;
        n = seg_p0i + seg_p1i * t + seg_r1i * k1 + seg_r2i * k2;
        if (seg_kind != 0) begin
            a = seg_a0 + seg_rate * t + seg_s1a * k1 + seg_s2a * k2;
            o = seg_level + seg_rate * t + (seg_o0 - seg_level) * decay(-pole_w * t)
                + seg_s1b * slew_mode(seg_l1, t) + seg_s2b * slew_mode(seg_l2, t);
            return;
        end
        follower_response(t, seg_ha, seg_hb, ha, hb);
        a = seg_q0a + seg_q1a * t + seg_e1a * k1 + seg_e2a * k2 + ha;
        o = seg_q0b + seg_q1b * t + seg_e1b * k1 + seg_e2b * k2 + hb;
    endtask

    // True while the transient terms have died out, so that the segment is
    // its straight line.
    task automatic segment_is_line(input real t, output bit straight);
        real k1, k2, ha, hb, rest;
        k1 = decay(seg_l1 * t);
        k2 = decay(seg_l2 * t);
        if (seg_kind != 0)
            rest = (seg_o0 - seg_level) * decay(-pole_w * t)
                + seg_s1b * slew_mode(seg_l1, t) + seg_s2b * slew_mode(seg_l2, t);
        else begin
            follower_response(t, seg_ha, seg_hb, ha, hb);
            rest = seg_e1b * k1 + seg_e2b * k2 + hb;
        end
        straight = (seg_r1p * k1 < linear_v && -seg_r1p * k1 < linear_v)
            && (seg_r2p * k2 < linear_v && -seg_r2p * k2 < linear_v)
            && rest < linear_v && -rest < linear_v;
    endtask

    // ------------------------------------------------------------ one stepped move
    // Backward Euler on the network with Newton, then the follower with its
    // integrator rate held over the step and clamped to the slew rates.
    task automatic solve_network(input real e, input real c_pad_g, input real c_int_g,
                                 input real vp_old, input real vi_old,
                                 output real p, output real n);
        real gs, ip, gp, ii, gi, f1, f2, j11, j12, j22, det, dp, dn;
        bit  converged;
        gs = 1.0 / source_ohm;
        p = vp_old;
        n = vi_old;
        converged = 1'b0;
        for (int k = 0; k < iteration_limit && !converged; k++) begin
            pad_branches(p, ip, gp);
            internal_branches(n, ii, gi);
            f1  = c_pad_g * (p - vp_old) - gs * (e - p) + series_g * (p - n) + ip;
            f2  = c_int_g * (n - vi_old) - series_g * (p - n) + ii;
            j11 = c_pad_g + gs + series_g + gp;
            j12 = -series_g;
            j22 = c_int_g + series_g + gi;
            det = j11 * j22 - j12 * j12;
            dp  = -(f1 * j22 - j12 * f2) / det;
            dn  = -(j11 * f2 - j12 * f1) / det;

            // Each Newton step is held to 0.5 V to avoid a jump deep into a diode's exponential.
            if (dp > 0.5)  dp = 0.5;
            if (dp < -0.5) dp = -0.5;
            if (dn > 0.5)  dn = 0.5;
            if (dn < -0.5) dn = -0.5;
            p += dp;
            n += dn;
            converged = dp < newton_v && dp > -newton_v && dn < newton_v && dn > -newton_v;
        end
        if (!converged)
            $fatal(1, "delta_guard: no convergence at %0t with pad source %g V", $time, e);
    endtask

    task automatic stepped_move(input real t0, input real h,
                                input real p0, input real n0, input real a0, input real o0,
                                output real p, output real n, output real a, output real o);
        real e, u, rate, level, fade, share, limited;
        e = source_v + source_slope * (t0 + h - source_time);
        solve_network(e, c_pad_f / h, c_int_f / h, p0, n0, p, n);
        u = transfer(n);
        rate = unity_w * (u - o0);
        if (rate <= slew_rise && rate >= -slew_fall) begin
            follower_response(h, a0 - u, o0 - u, a, o);
            a += u;
            o += u;
        end else begin
            if (rate > slew_rise) begin
                rate  = slew_rise;
                share = slew_rise_coupling;
            end else begin
                rate  = -slew_fall;
                share = slew_fall_coupling;
            end
            rate = rate + share * (n - n0) / h;
            a = a0 + rate * h;

            // out' = wp (v1 - out) + (wp/wz) v1', with v1 a ramp over the step
            level = a0 - rate / pole_w + rate / zero_w;
            fade = decay(-pole_w * h);
            o = level + rate * h + (o0 - level) * fade;
        end

        // rise limit, with v1 put where a ramp at the limited rate keeps it
        if (u > o0 && o > o0 && rise_limited(o)) begin
            limited = rise_step(o0, u, h);
            if (o > limited) begin
                o = limited;
                a = o + (o - o0) / h * (1.0 / pole_w - 1.0 / zero_w);
            end
        end
    endtask

    // ------------------------------------------------------------ moving the state
    bit  linear_mode;
    real step_s;            // last accepted step

    // next stepped point, taken ahead so that the outputs show its chord
    bit  ahead_valid = 1'b0;
    real ahead_time, ahead_p, ahead_n, ahead_a, ahead_o;

    task automatic settle_sense(input real h);
        sense_v = supply_v + (sense_v - supply_v) * $exp(-h / sense_tau_s);
    endtask

    // One stepped move from the state, at most limit long, shortened until
    // both its error and the midpoint's distance from the chord are within
    // tolerance_v. The state itself is left as it is.
    task automatic try_step(input real limit, output real h,
                            output real p2, output real n2, output real a2, output real o2);
        real p, n, a, o, pm, nm, am, om, err;
        forever begin
            h = (step_s < limit) ? step_s : limit;
            stepped_move(state_time, h, vp, vi, v1, vo, p, n, a, o);
            stepped_move(state_time, 0.5 * h, vp, vi, v1, vo, pm, nm, am, om);
            stepped_move(state_time + 0.5 * h, 0.5 * h, pm, nm, am, om, p2, n2, a2, o2);
            err = larger(larger(magnitude(p2 - p), magnitude(o2 - o)),
                         larger(magnitude(pm - 0.5 * (vp + p2)), magnitude(om - 0.5 * (vo + o2))));
            if (err <= tolerance_v || h <= shortest_s)
                break;
            step_s = larger(0.5 * h, shortest_s);
        end

        // Wake times fall on whole picoseconds, so a step cut short by that
        // rounding still counts as a full one.
        if (err < 0.25 * tolerance_v && h > 0.5 * step_s && step_s < longest_s)
            step_s = 2.0 * step_s;
    endtask

    task automatic take_step(input real h, input real p, input real n, input real a,
                             input real o);
        vp = p;
        vi = n;
        v1 = a;
        vo = o;
        settle_sense(h);
        state_time += h;
        update_scrs(state_time);
        if (can_segment(vp, vi, vo)) begin
            linear_mode = 1'b1;
            start_segment();
        end
    endtask

    // Moves the state to time t (s) with the inputs of the last point.
    task automatic move_to(input real t);
        real h, p, n, a, o, low, high;
        bit  progress;
        while (state_time < t) begin
            h = t - state_time;
            if (h < 1e-16 || (!linear_mode && h < shortest_s)) begin
                settle_sense(h);
                state_time = t;
                break;
            end
            if (linear_mode) begin
                segment_at(state_time + h - seg_origin, p, n, a, o);
                if (!segment_holds(p, n, o)) begin
                    // last linear time, by bisection to a picosecond
                    low  = state_time;
                    high = state_time + h;
                    while (high - low > shortest_s) begin
                        segment_at(0.5 * (low + high) - seg_origin, p, n, a, o);
                        if (segment_holds(p, n, o))
                            low = 0.5 * (low + high);
                        else
                            high = 0.5 * (low + high);
                    end
                    segment_at(low - seg_origin, vp, vi, v1, vo);
                    settle_sense(low - state_time);
                    progress = low > state_time;
                    state_time = low;
                    update_scrs(state_time);
                    step_s = 0.0;
                    if (progress && can_segment(vp, vi, vo))
                        start_segment();
                    else begin
                        linear_mode = 1'b0;
                        step_s = 1e-11;
                    end
                end else begin
                    vp = p;
                    vi = n;
                    v1 = a;
                    vo = o;
                    settle_sense(h);
                    state_time = t;
                end
            end else if (ahead_valid && ahead_time <= t) begin
                ahead_valid = 1'b0;
                take_step(ahead_time - state_time, ahead_p, ahead_n, ahead_a, ahead_o);
            end else begin
                ahead_valid = 1'b0;
                try_step(h, h, p, n, a, o);
                take_step(h, p, n, a, o);
            end
        end
    endtask

    // ------------------------------------------------------------ point spacing
    task automatic holds_after(input real h, output bit holds);
        real p, n, a, o;
        segment_at(state_time + h - seg_origin, p, n, a, o);
        holds = segment_holds(p, n, o);
    endtask

    // last time in (good, bad] at which the segment still holds, to 0.1 %
    task automatic last_holding(input real good, input real bad, output real step);
        bit holds;
        while (bad - good > larger(1e-3 * bad, shortest_s)) begin
            holds_after(0.5 * (good + bad), holds);
            if (holds)
                good = 0.5 * (good + bad);
            else
                bad = 0.5 * (good + bad);
        end
        step = larger(good, shortest_s);
    endtask

    // Time after state_time of the next point, 0 when the state needs none.
    // Between points the outputs are read on their chords, which stay within
    // tolerance_v of the state, and no point lies past the end of the segment.
    task automatic next_point(output real step);
        real h, p0, n0, a0, o0, p1, n1, a1, o1, pm, nm, am, om, err;
        bit  straight, holds;
        if (!linear_mode) begin
            try_step(longest_s, step, ahead_p, ahead_n, ahead_a, ahead_o);
            ahead_time  = state_time + step;
            ahead_valid = 1'b1;
            return;
        end

        // A straight segment needs a point only where it ends.
        segment_is_line(0.0, straight);
        if (straight) begin
            if (seg_kind == 0 && seg_q1b == 0.0 && seg_p1p == 0.0 && seg_p1i == 0.0) begin
                step = 0.0;
                return;
            end
            h = 1e-6;
            holds_after(h, holds);
            while (holds && h < longest_s) begin
                h = 2.0 * h;
                holds_after(h, holds);
            end
            if (holds)
                step = h;
            else
                last_holding((h > 1e-6) ? 0.5 * h : 0.0, h, step);
            return;
        end

        h = (step_s > 0.0) ? 2.0 * step_s : 1e-6;
        if (h > longest_s)
            h = longest_s;
        segment_at(state_time - seg_origin, p0, n0, a0, o0);
        forever begin
            segment_at(state_time + h - seg_origin, p1, n1, a1, o1);
            segment_at(state_time + 0.5 * h - seg_origin, pm, nm, am, om);
            err = larger(magnitude(om - 0.5 * (o0 + o1)), magnitude(pm - 0.5 * (p0 + p1)));
            if (err <= tolerance_v || h <= shortest_s)
                break;
            h = 0.5 * h;
        end
        step_s = h;
        holds = segment_holds(p1, n1, o1);
        if (holds)
            step = h;
        else
            last_holding(0.0, h, step);
    endtask

    // ------------------------------------------------------------ outputs
    // Each real output holds its value at the point and its slope on the
    // chord to the next one.
    task automatic show(input real h);
        real p, n, a, o, pad_rate_v, out_rate;
        if (linear_mode && h > 0.0) begin
            segment_at(state_time + h - seg_origin, p, n, a, o);
            pad_rate_v = (p - vp) / h;
            out_rate   = (o - vo) / h;
        end else if (linear_mode) begin
            pad_rate_v = 0.0;
            out_rate   = 0.0;
        end else begin
            pad_rate_v = (ahead_p - vp) / h;
            out_rate   = (ahead_o - vo) / h;
        end
        pad_v       = vp;
        pad_v_slope = pad_rate_v;
        pad_i       = (source_v + source_slope * (state_time - source_time) - vp) / source_ohm;
        pad_i_slope = (source_slope - pad_rate_v) / source_ohm;
        out         = vo;
        out_slope   = out_rate;
        scr_down_on = down_on;
        scr_up_on   = up_on;
        settled     = sense_v;
    endtask

    // ------------------------------------------------------------ operating point
    task automatic take_inputs(input real t);
        source_v     = pad;
        source_slope = pad_slope;
        source_time  = t;
        source_ohm   = larger(pad_rs, 1e-3);
        supply_v     = vdd;
        ground_v     = vss;
        bias_a       = ibias;
    endtask

    task automatic operating_point();
        take_inputs(0.0);
        source_slope = 0.0;
        down_on      = 1'b0;
        up_on        = 1'b0;
        vp = pad;
        vi = pad;
        solve_network(pad, 0.0, 0.0, vp, vi, vp, vi);
        vo = transfer(vi);
        v1 = vo;
        sense_v = vdd;
        state_time = 0.0;
        step_s = 0.0;
        linear_mode = can_segment(vp, vi, vo);
        if (linear_mode)
            start_segment();
        else
            step_s = 1e-11;
    endtask

    // ------------------------------------------------------------ scheduling
    // Inputs are taken at every change. Each point arms one wake at wake_ns
    // for the next point that the state needs, and a later point moves
    // wake_ns, so that an earlier wake finds itself early and ends. The wake
    // keeps no state of its own, because a process forked from an automatic
    // task does not see a copy of the task's variables under Icarus.
    localparam real never_ns = 1e30;
    real wake_ns = never_ns;

    // The time is read into a variable first, because $realtime times a
    // constant comes out in whole time units under Verilator 5.046.
    function automatic real seconds_now();
        real ns;
        ns = $realtime;
        return 1e-9 * ns;
    endfunction

    task automatic take_point(input bit inputs_changed);
        real now, h;
        now = seconds_now();
        if (!started) begin
            operating_point();
            started = 1'b1;
        end else begin
            move_to(now);
            if (inputs_changed) begin
                take_inputs(now);
                update_scrs(now);
            end
            if (can_segment(vp, vi, vo)) begin
                linear_mode = 1'b1;
                start_segment();
            end else if (linear_mode || inputs_changed) begin
                linear_mode = 1'b0;
                step_s = 1e-11;
            end
        end
        next_point(h);
        show(h);
        if (h > 0.0)
            arm(1e12 * (state_time + h - now));
        else
            wake_ns = never_ns;
    endtask

    // Wakes fall on whole picoseconds, rounded up, and the delay carries half
    // a picosecond more, because a simulator may truncate a fraction of the
    // precision.
    task automatic arm(input real delay_ps);
        real now_ns;
        now_ns  = $realtime;
        wake_ns = now_ns + 1e-3 * larger($ceil(delay_ps - 1e-3), 1.0);
        fork
            begin
                #(wake_ns - $realtime + 0.5e-3);
                if ($realtime >= wake_ns - 0.5e-3)
                    take_point(1'b0);
            end
        join_none
    endtask

    initial begin
        pad_v = 0.0;
        pad_v_slope = 0.0;
        pad_i = 0.0;
        pad_i_slope = 0.0;
        out = 0.0;
        out_slope = 0.0;
        settled = 0.0;
        scr_down_on = 1'b0;
        scr_up_on = 1'b0;
        #0;
        #0;
        take_point(1'b1);
    end

    // Inputs written together in one time slot make one point.
    bit inputs_pending = 1'b0;
    always @(pad, pad_slope, pad_rs, vdd, vss, ibias)
        if (started && !inputs_pending) begin
            inputs_pending = 1'b1;
            #0;
            inputs_pending = 1'b0;
            take_point(1'b1);
        end

endmodule
