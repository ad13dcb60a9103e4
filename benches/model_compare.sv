// ----------------------------------------------------------------------------
// model_compare.sv    model on the sine, step and beyond benches
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_compare;

    localparam real pi        = 3.14159265358979;
    localparam real source_rs = 10e3;

    // sine of benches/model_sine.spice, 800 chords a period, each within
    // 9.3 uV of the sine
    localparam real sine_start_ns  = 50e3;
    localparam real sine_period_ns = 100e3;
    localparam int  sine_chords    = 800;

    real pad, pad_slope, pad_rs, pad_v, pad_v_slope, pad_i, pad_i_slope, out, out_slope;
    real vdd, vss, ibias, settled;
    logic scr_down_on, scr_up_on;
    logic fired = 1'b0;
    integer file = 0;
    integer periods;
    string bench;

    delta_guard dut (
        .pad(pad), .pad_slope(pad_slope), .pad_rs(pad_rs),
        .pad_v(pad_v), .pad_v_slope(pad_v_slope), .pad_i(pad_i), .pad_i_slope(pad_i_slope),
        .out(out), .out_slope(out_slope), .vdd(vdd), .vss(vss), .ibias(ibias),
        .scr_down_on(scr_down_on), .scr_up_on(scr_up_on), .settled(settled)
    );

    // parameters of the corner, written by the model bench
    `include "model_params.svh"

    // ------------------------------------------------------------ record
    task automatic row;
        real now;
        now = $realtime;
        $fdisplay(file, "%.12e %.12e %.12e", 1e-9 * now, out, pad_i);
    endtask

    // out and pad_i run on their chords to the next row
    always @(out, out_slope, pad_i, pad_i_slope)
        if (file != 0)
            row();

    always @(posedge scr_down_on or posedge scr_up_on)
        fired = 1'b1;

    // ------------------------------------------------------------ source
    // Straight from start_v now to end_v at until_ns. The model reads pad and
    // pad_slope together, so both are set before the delay.
    task automatic segment(input real start_v, input real end_v, input real until_ns);
        pad       = start_v;
        pad_slope = (end_v - start_v) / ((until_ns - $realtime) * 1e-9);
        #(until_ns - $realtime);
    endtask

    function automatic real sine(input real t_ns);
        if (t_ns < sine_start_ns)
            return 2.7;
        return 1.5 + 1.2 * $cos(2.0 * pi * (t_ns - sine_start_ns) / sine_period_ns);
    endfunction

    // 50 us at 2.7 V, then whole periods from the crest
    task automatic run_sine;
        real start_ns, end_ns;
        segment(2.7, 2.7, sine_start_ns);
        for (int chord = 0; chord < periods * sine_chords; chord++) begin
            start_ns = sine_start_ns + chord * sine_period_ns / sine_chords;
            end_ns   = sine_start_ns + (chord + 1) * sine_period_ns / sine_chords;
            segment(sine(start_ns), sine(end_ns), end_ns);
        end
        pad       = 2.7;
        pad_slope = 0.0;
    endtask

    // 0.5 V to 2.5 V and back, 1 ns edges 10 us apart
    task automatic run_step;
        segment(0.5, 0.5, 50e3);
        segment(0.5, 2.5, 50.001e3);
        segment(2.5, 2.5, 60.001e3);
        segment(2.5, 0.5, 60.002e3);
        segment(0.5, 0.5, 70.002e3);
    endtask

    // 2.7 V to VDD + 1 V in 10 ms, back to 0.3 V, then down to -1 V in 10 ms
    task automatic run_beyond;
        segment(2.7, 2.7, 50e3);
        segment(2.7, vdd + 1.0, 10.05e6);
        segment(vdd + 1.0, 0.3, 10.051e6);
        segment(0.3, 0.3, 10.2e6);
        segment(0.3, -1.0, 20.2e6);
        pad       = -1.0;
        pad_slope = 0.0;
    endtask

    // ------------------------------------------------------------ run
    initial begin
        if (!$value$plusargs("bench=%s", bench))
            $fatal(1, "model_compare: no +bench given");
        if (bench != "sine" && bench != "step" && bench != "beyond")
            $fatal(1, "model_compare: unknown bench '%s'", bench);
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_%s: no +vdd given", bench);
        if (bench == "sine" && (!$value$plusargs("periods=%d", periods) || periods < 1))
            $fatal(1, "model_sine: no +periods given");

        file = $fopen({"model_", bench, ".txt"}, "w");
        if (file == 0)
            $fatal(1, "model_%s: can't write model_%s.txt", bench, bench);
        $fdisplay(file, "time out pad_i");
        vss    = 0.0;
        ibias  = 10e-6;
        pad_rs = source_rs;

        // The first row waits for the model's answer to the first segment.
        fork
            if (bench == "sine")
                run_sine();
            else if (bench == "step")
                run_step();
            else
                run_beyond();
            #0 row();
        join

        // The last row is written once the model has answered the final
        // change of the source.
        #0.001 row();
        $fclose(file);
        file = 0;
        if (fired)
            $fatal(1, "model_%s: an SCR fired", bench);
        $display("model_%s: done", bench);
        $finish;
    end

endmodule
