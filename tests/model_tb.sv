// ----------------------------------------------------------------------------
// model_tb.sv    self-checking testbench of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    localparam real kelvin    = 273.15;
    localparam real boltzmann = 8.617333e-5;
    localparam real pi        = 3.14159265358979;

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input real value, input real expected,
                         input real tolerance);
        checks++;
        if (value != value || value - expected > tolerance || expected - value > tolerance) begin
            failures++;
            $display("FAIL  %s: %g, expected %g within %g", name, value, expected, tolerance);
        end else
            $display("pass  %s: %g", name, value);
    endtask

    task automatic check_state(input string name, input logic value, input logic expected);
        checks++;
        if ($isunknown(value) || value !== expected) begin
            failures++;
            $display("FAIL  %s: %b, expected %b", name, value, expected);
        end else
            $display("pass  %s: %b", name, value);
    endtask

    // ------------------------------------------------------------ transfer
    // offset 2 mV at 1.5 V, gain 0.998, no leakage, diodes far off, knees
    // too small to matter inside the range. Every instance sets what its
    // checks rest on, since the defaults are the figures of a corner.
    localparam real source_ohm = 10e3;
    localparam real c_pad      = 0.2e-12;
    localparam real c_int      = 0.3e-12;
    localparam real r_series   = 40e3;
    localparam real unity_hz   = 10e6;
    localparam real pole_hz    = 60e6;
    localparam real zero_hz    = 200e6;
    localparam real rise       = 8e6;
    localparam real fall       = 14e6;

    real t_pad, t_slope, t_pad_v, t_pad_i, t_out, t_out_slope, t_settled;
    logic t_down, t_up;
    integer t_points = 0;
    delta_guard #(
        .offset_v(2e-3), .gain(0.998), .curvature(0.0),
        .out_low_v(0.03), .knee_low_v(1e-3), .rise_limit_at_v(4.5),
        .leak_floor_a(0.0), .leak_floor_s(0.0), .leak_hot_a(0.0), .leak_hot_s(0.0),
        .r_series_ohm(r_series), .c_pad_f(c_pad), .c_int_f(c_int),
        .loop_unity_hz(unity_hz), .loop_pole_hz(pole_hz), .loop_zero_hz(zero_hz),
        .slew_rise(rise), .slew_fall(fall),
        .slew_rise_coupling(0.0), .slew_fall_coupling(0.0),
        .vss_diode_is_a(1e-20), .vdd_diode_is_a(1e-20),
        .vss_diode_well_is_a(0.0), .vss_diode_trigger_is_a(0.0),
        .vdd_diode_well_is_a(0.0), .vdd_diode_trigger_is_a(0.0),
        .clamp_up_is_a(1e-20), .clamp_down_is_a(1e-20)
    ) transfer (
        .pad(t_pad), .pad_slope(t_slope), .pad_rs(source_ohm), .pad_v(t_pad_v),
        .pad_i(t_pad_i), .out(t_out), .out_slope(t_out_slope),
        .pad_v_slope(), .pad_i_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(t_down), .scr_up_on(t_up), .settled(t_settled)
    );
    integer t_out_points = 0;
    real t_out_at = 0.0;
    always @(t_out, t_pad_v)
        t_points++;
    always @(t_out, t_out_slope) begin
        t_out_points++;
        t_out_at = $realtime;
    end

    // out read on its chord, as a sampling reader does
    function automatic real read_out();
        real now;
        now = $realtime;
        return t_out + t_out_slope * (now - t_out_at) * 1e-9;
    endfunction

    // ------------------------------------------------------------ slew coupling
    // the same follower, taking a share of the move of IN_INT while it slews
    localparam real rise_share = 0.1;
    localparam real fall_share = 0.05;
    real k_pad_v, k_pad_i, k_out, k_out_slope, k_settled;
    real k_out_at = 0.0;
    logic k_down, k_up;
    delta_guard #(
        .offset_v(2e-3), .gain(0.998),
        .out_low_v(0.03), .knee_low_v(1e-3), .rise_limit_at_v(4.5),
        .leak_floor_a(0.0), .leak_floor_s(0.0), .leak_hot_a(0.0), .leak_hot_s(0.0),
        .r_series_ohm(r_series), .c_pad_f(c_pad), .c_int_f(c_int),
        .loop_unity_hz(unity_hz), .loop_pole_hz(pole_hz), .loop_zero_hz(zero_hz),
        .slew_rise(rise), .slew_fall(fall),
        .slew_rise_coupling(rise_share), .slew_fall_coupling(fall_share),
        .vss_diode_is_a(1e-20), .vdd_diode_is_a(1e-20),
        .vss_diode_well_is_a(0.0), .vss_diode_trigger_is_a(0.0),
        .vdd_diode_well_is_a(0.0), .vdd_diode_trigger_is_a(0.0),
        .clamp_up_is_a(1e-20), .clamp_down_is_a(1e-20)
    ) coupled (
        .pad(t_pad), .pad_slope(t_slope), .pad_rs(source_ohm), .pad_v(k_pad_v),
        .pad_i(k_pad_i), .out(k_out), .out_slope(k_out_slope),
        .pad_v_slope(), .pad_i_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(k_down), .scr_up_on(k_up), .settled(k_settled)
    );

    // A block that only reads the time is dropped by Verilator 5.046, so
    // the points are counted here too.
    integer k_out_points = 0;
    always @(k_out, k_out_slope) begin
        k_out_points++;
        k_out_at = $realtime;
    end

    function automatic real read_coupled();
        real now;
        now = $realtime;
        return k_out + k_out_slope * (now - k_out_at) * 1e-9;
    endfunction

    // ------------------------------------------------------------ saturation
    // A floor 30 mV over VSS with a 20 mV knee, on a line bent by 1 mV/V^2
    // about 1.5 V and capped at VDD, read with a stiff source. Past 4 V the
    // output rises at most at 10 kV/s, falling e-fold every 50 mV, times
    // tanh(drive / 10 mV).
    localparam real s_low   = 0.03;
    localparam real s_knee  = 0.02;
    localparam real s_curve = 1e-3;
    localparam real s_at    = 4.0;
    localparam real s_rate  = 1e4;
    localparam real s_fold  = 0.05;
    real s_pad, s_pad_v, s_pad_i, s_out, s_out_slope, s_settled;
    real s_out_at = 0.0;
    integer s_out_points = 0;
    logic s_down, s_up;
    delta_guard #(
        .offset_v(0.0), .gain(1.0), .curvature(s_curve), .out_low_v(s_low),
        .knee_low_v(s_knee), .rise_limit_at_v(s_at), .rise_wall_rate(0.0),
        .rise_tail_rate(s_rate), .rise_tail_v(s_fold), .rise_drive_v(0.01),
        .leak_floor_a(0.0), .leak_floor_s(0.0), .leak_hot_a(0.0), .leak_hot_s(0.0),
        .vss_diode_is_a(1e-20), .vdd_diode_is_a(1e-20),
        .vss_diode_well_is_a(0.0), .vss_diode_trigger_is_a(0.0),
        .vdd_diode_well_is_a(0.0), .vdd_diode_trigger_is_a(0.0),
        .clamp_up_is_a(1e-20), .clamp_down_is_a(1e-20)
    ) saturation (
        .pad(s_pad), .pad_slope(0.0), .pad_rs(1.0), .pad_v(s_pad_v), .pad_i(s_pad_i),
        .out(s_out), .out_slope(s_out_slope),
        .pad_v_slope(), .pad_i_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(s_down), .scr_up_on(s_up), .settled(s_settled)
    );

    always @(s_out, s_out_slope) begin
        s_out_points++;
        s_out_at = $realtime;
    end

    function automatic real read_saturated();
        real now;
        now = $realtime;
        return s_out + s_out_slope * (now - s_out_at) * 1e-9;
    endfunction

    function automatic real bent(input real v);
        return v + s_curve * (v - 1.5) * (v - 1.5);
    endfunction

    function automatic real rounded(input real v);
        real floor_v;
        floor_v = s_low + s_knee * $ln(1.0 + $exp((bent(v) - s_low) / s_knee));
        return (floor_v < 5.0) ? floor_v : 5.0;
    endfunction

    // out of the tail law with the drive saturated, from o0 after t seconds
    function automatic real risen(input real o0, input real t);
        return s_at + s_fold * $ln($exp((o0 - s_at) / s_fold) + s_rate * t / s_fold);
    endfunction

    // ------------------------------------------------------------ leakage
    // at 125 C and 85 C, read with a 1 ohm source
    real l_pad, l_hot_v, l_hot_i, l_hot_out, l_warm_v, l_warm_i, l_warm_out, l_hot_s, l_warm_s;
    logic l_hot_down, l_hot_up, l_warm_down, l_warm_up;
    localparam real floor_a  = 1e-11;
    localparam real hot_a    = -1e-9;
    localparam real hot_s    = 2e-10;
    localparam real ea       = 0.6;

    delta_guard #(
        .temp_c(125.0), .leak_floor_a(floor_a), .leak_floor_s(0.0),
        .leak_hot_a(hot_a), .leak_hot_s(hot_s),
        .leak_activation_ev(ea),
        .vss_diode_is_a(1e-20), .vdd_diode_is_a(1e-20),
        .vss_diode_well_is_a(0.0), .vss_diode_trigger_is_a(0.0),
        .vdd_diode_well_is_a(0.0), .vdd_diode_trigger_is_a(0.0),
        .clamp_up_is_a(1e-20), .clamp_down_is_a(1e-20)
    ) leak_hot (
        .pad(l_pad), .pad_slope(0.0), .pad_rs(1.0), .pad_v(l_hot_v), .pad_i(l_hot_i),
        .out(l_hot_out),
        .pad_v_slope(), .pad_i_slope(), .out_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(l_hot_down), .scr_up_on(l_hot_up), .settled(l_hot_s)
    );

    delta_guard #(
        .temp_c(85.0), .leak_floor_a(floor_a), .leak_floor_s(0.0),
        .leak_hot_a(hot_a), .leak_hot_s(hot_s),
        .leak_activation_ev(ea),
        .vss_diode_is_a(1e-20), .vdd_diode_is_a(1e-20),
        .vss_diode_well_is_a(0.0), .vss_diode_trigger_is_a(0.0),
        .vdd_diode_well_is_a(0.0), .vdd_diode_trigger_is_a(0.0),
        .clamp_up_is_a(1e-20), .clamp_down_is_a(1e-20)
    ) leak_warm (
        .pad(l_pad), .pad_slope(0.0), .pad_rs(1.0), .pad_v(l_warm_v), .pad_i(l_warm_i),
        .out(l_warm_out),
        .pad_v_slope(), .pad_i_slope(), .out_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(l_warm_down), .scr_up_on(l_warm_up), .settled(l_warm_s)
    );

    // ------------------------------------------------------------ clamp
    // SCR diodes of three equal paths, 1e-15 A, n = 1 and 1.5 kohm each, so
    // that each path carries a third; the secondary clamp is kept out of the way
    localparam real path_ohm = 1.5e3;
    real c_pad_src, c_pad_v, c_pad_i, c_out, c_settled;
    logic c_down, c_up;
    delta_guard #(
        .leak_floor_a(0.0), .leak_floor_s(0.0), .leak_hot_a(0.0), .leak_hot_s(0.0),
        .vss_diode_is_a(1e-15), .vss_diode_n(1.0), .vss_diode_rs_ohm(path_ohm),
        .vss_diode_well_is_a(1e-15), .vss_diode_well_n(1.0), .vss_diode_well_ohm(path_ohm),
        .vss_diode_trigger_is_a(1e-15), .vss_diode_trigger_n(1.0),
        .vss_diode_trigger_ohm(path_ohm),
        .vdd_diode_is_a(1e-15), .vdd_diode_n(1.0), .vdd_diode_rs_ohm(path_ohm),
        .vdd_diode_well_is_a(1e-15), .vdd_diode_well_n(1.0), .vdd_diode_well_ohm(path_ohm),
        .vdd_diode_trigger_is_a(1e-15), .vdd_diode_trigger_n(1.0),
        .vdd_diode_trigger_ohm(path_ohm),
        .clamp_up_is_a(1e-25), .clamp_down_is_a(1e-25)
    ) clamp (
        .pad(c_pad_src), .pad_slope(0.0), .pad_rs(1e3), .pad_v(c_pad_v), .pad_i(c_pad_i),
        .out(c_out),
        .pad_v_slope(), .pad_i_slope(), .out_slope(),
        .vdd(5.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(c_down), .scr_up_on(c_up), .settled(c_settled)
    );

    // ------------------------------------------------------------ SCRs
    // Rails set wide so that no diode clamps the pad before a trigger, and the
    // other SCR's trigger beyond them.
    localparam real trigger_v = 10.9;
    localparam real holding_v = 3.2;
    localparam real holding_a = 1e-3;
    localparam real on_ohm    = 1.2;
    localparam real pulse_ohm = 1e3;

    real d_pad, d_pad_v, d_pad_i, d_out, d_settled;
    logic d_down, d_up;
    delta_guard #(
        .scr_down_trigger_v(trigger_v), .scr_down_holding_v(holding_v),
        .scr_down_holding_a(holding_a), .scr_down_on_ohm(on_ohm),
        .scr_up_trigger_v(100.0), .scr_up_ramp_trigger_v(100.0)
    ) down (
        .pad(d_pad), .pad_slope(0.0), .pad_rs(pulse_ohm), .pad_v(d_pad_v), .pad_i(d_pad_i),
        .out(d_out),
        .pad_v_slope(), .pad_i_slope(), .out_slope(),
        .vdd(15.0), .vss(0.0), .ibias(10e-6),
        .scr_down_on(d_down), .scr_up_on(d_up), .settled(d_settled)
    );

    real u_pad, u_pad_v, u_pad_i, u_out, u_settled;
    logic u_down, u_up;
    delta_guard #(
        .scr_up_trigger_v(trigger_v), .scr_up_holding_v(holding_v),
        .scr_up_holding_a(holding_a), .scr_up_on_ohm(on_ohm),
        .scr_down_trigger_v(100.0), .scr_up_ramp_trigger_v(100.0)
    ) up (
        .pad(u_pad), .pad_slope(0.0), .pad_rs(pulse_ohm), .pad_v(u_pad_v), .pad_i(u_pad_i),
        .out(u_out),
        .pad_v_slope(), .pad_i_slope(), .out_slope(),
        .vdd(5.0), .vss(-15.0), .ibias(10e-6),
        .scr_down_on(u_down), .scr_up_on(u_up), .settled(u_settled)
    );

    // ------------------------------------------------------------ expected values
    function automatic real on_state_v(input real source);
        real current;
        current = (source - holding_v + holding_a * on_ohm) / (pulse_ohm + on_ohm);
        return holding_v + (current - holding_a) * on_ohm;
    endfunction

    real lag, slope, expected, scale, onset, thermal, t_first, t_second, v_first, t_start, source;
    integer counted;

    initial begin
        t_pad = 0.5;
        t_slope = 0.0;
        s_pad = 1.0;
        l_pad = 2.0;
        c_pad_src = 2.5;
        d_pad = 1.5;
        u_pad = 1.5;

        // settled transfer, both sides of the offset point
        #20000;
        check("transfer at 0.5 V", t_out, 0.5 + 2e-3 - 2e-3 * (0.5 - 1.5), 5e-6);

        // a steady input schedules no work
        counted = t_points + k_out_points;
        #1000000;
        check("points over 1 ms of steady input", t_points + k_out_points - counted, 0, 0);

        // slewing: 0.5 V to 2.5 V in 1 ns, out read on its chords 50 ns and
        // 150 ns after the edge, inside the slew. The coupled follower gains
        // its share of IN_INT's move from where the integrator reaches its
        // rate, its own output having barely moved.
        t_slope = 2.0e9;
        #1;
        t_pad = 2.5;
        t_slope = 0.0;
        #50;
        v_first = read_out();
        #100;
        check("rising slew", (read_out() - v_first) / 100e-9, rise, 0.02 * rise);
        expected = rise_share * (2.0 - rise / (2.0 * pi * unity_hz));
        check("rising slew coupling", read_coupled() - read_out(), expected, 0.03 * expected);
        #20000;
        check("transfer at 2.5 V", t_out, 2.5 + 2e-3 - 2e-3 * (2.5 - 1.5), 5e-6);
        t_slope = -2.0e9;
        #1;
        t_pad = 0.5;
        t_slope = 0.0;
        #30;
        v_first = read_out();
        #60;
        check("falling slew", (v_first - read_out()) / 60e-9, fall, 0.02 * fall);
        expected = fall_share * (2.0 - fall / (2.0 * pi * unity_hz));
        check("falling slew coupling", read_out() - read_coupled(), expected, 0.03 * expected);
        #20000;

        // ramp at 10 mV/us: the lag is the slope times the source and series
        // time constants and 1 / wu of the closed loop, whose zero cancels
        // out of the delay; a settled ramp is one straight segment
        slope = 1e4;
        t_start = $realtime;
        t_slope = slope;
        #10000;
        counted = t_out_points;
        #10000;
        check("points over 10 us of a settled ramp", t_out_points - counted, 0, 0);
        t_second = $realtime;
        source = t_pad + slope * (t_second - t_start) * 1e-9;
        lag = slope * (source_ohm * (c_pad + c_int) + r_series * c_int
            + 1.0 / (2.0 * pi * unity_hz));
        expected = source + 2e-3 - 2e-3 * (source - 1.5) - 0.998 * lag;
        check("ramp lag", read_out(), expected, 0.02 * lag);

        // At half the slope the ramp ends twice as far on, and the wake that
        // the first ramp had armed for its end, some 350 us on, takes no point.
        t_pad = source;
        t_slope = 0.5 * slope;
        t_start = $realtime;
        #20000;
        counted = t_points;
        #500000;
        check("points of a slower ramp", t_points - counted, 0, 0);
        t_second = $realtime;
        t_pad = t_pad + 0.5 * slope * (t_second - t_start) * 1e-9;
        t_slope = 0.0;

        // and the stop voids the wake of the slower ramp
        #20000;
        counted = t_points;
        #1000000;
        check("points after a ramp stops", t_points - counted, 0, 0);

        // rounded floor and ceiling past each end
        #20000;
        check("transfer at 1 V", s_out, rounded(1.0), 1e-6);
        check("curvature at 1 V", s_out, 1.0 + 0.25e-3, 1e-6);
        s_pad = 4.2;
        #2000000;
        check("settled past the knee", s_out, rounded(4.2), 1e-6);
        s_pad = 5.6;
        #200000;
        check("rise limit above the range", read_saturated(), risen(rounded(4.2), 200e-6), 2e-4);
        s_pad = 0.03;
        #20000;
        check("knee at the floor", s_out, rounded(0.03), 1e-6);
        s_pad = -0.3;
        #20000;
        check("floor below VSS", s_out, rounded(-0.3), 1e-6);

        // leakage, floor plus the hot part scaled by the activation energy
        check("leakage at 125 C", l_hot_i, floor_a + hot_a + hot_s * 2.0, 1e-13);
        scale = $exp(-ea / boltzmann * (1.0 / (85.0 + kelvin) - 1.0 / (125.0 + kelvin)));
        check("leakage at 85 C", l_warm_i, floor_a + scale * (hot_a + hot_s * 2.0), 1e-13);

        // clamp at 1 mA through 1 kohm beyond each rail, a third in each path
        thermal = boltzmann * (27.0 + kelvin);
        onset = thermal * $ln(1.0 + 1e-3 / 3.0 / 1e-15) + 1e-3 / 3.0 * path_ohm;
        c_pad_src = 5.0 + onset + 1.0;
        #1000;
        check("clamp above VDD", c_pad_v - 5.0, onset, 2e-3);
        check("clamp current above VDD", c_pad_i, 1e-3, 3e-6);
        c_pad_src = 5.0 + 0.3;
        #1000;
        check("no clamp 0.3 V above VDD", c_pad_i, 0.0, 1e-9);
        c_pad_src = -onset - 1.0;
        #1000;
        check("clamp below VSS", c_pad_v, -onset, 2e-3);
        check("clamp current below VSS", c_pad_i, -1e-3, 3e-6);
        c_pad_src = -0.3;
        #1000;
        check("no clamp 0.3 V below VSS", c_pad_i, 0.0, 1e-9);
        // scr_down: held off just below its trigger, fired at it, held above
        // the holding current and released below it
        d_pad = trigger_v - 0.3;
        #1000;
        check_state("scr_down below trigger", d_down, 1'b0);
        d_pad = 12.0;
        #1000;
        check_state("scr_down fired", d_down, 1'b1);
        check("scr_down on-state", d_pad_v, on_state_v(12.0), 1e-4);
        d_pad = 5.0;
        #1000;
        check_state("scr_down held at 1.8 mA", d_down, 1'b1);
        d_pad = 4.0;
        #1000;
        check_state("scr_down released at 0.8 mA", d_down, 1'b0);
        check("scr_down off", d_pad_v, 4.0, 1e-3);

        // scr_up, from VDD to the pad
        u_pad = 5.0 - trigger_v + 0.3;
        #1000;
        check_state("scr_up below trigger", u_up, 1'b0);
        u_pad = 5.0 - 12.0;
        #1000;
        check_state("scr_up fired", u_up, 1'b1);
        check("scr_up on-state", 5.0 - u_pad_v, on_state_v(12.0), 1e-4);
        u_pad = 0.0;
        #1000;
        check_state("scr_up held at 1.8 mA", u_up, 1'b1);
        u_pad = 1.0;
        #1000;
        check_state("scr_up released at 0.8 mA", u_up, 1'b0);
        check("scr_up off", u_pad_v, 1.0, 1e-3);

        if (failures == 0 && checks > 0)
            $display("model_tb: PASS, %0d checks", checks);
        else
            $fatal(1, "model_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
