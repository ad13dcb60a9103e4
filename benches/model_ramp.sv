// ----------------------------------------------------------------------------
// model_ramp.sv    model on the 0.3 to 2.7 V ramp bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_ramp;

    real pad, pad_rs, pad_v, pad_i, out, vdd, vss, ibias;
    logic scr_down_on, scr_up_on;
    integer file;

    delta_guard dut (
        .pad(pad), .pad_rs(pad_rs), .pad_v(pad_v), .pad_i(pad_i), .out(out),
        .vdd(vdd), .vss(vss), .ibias(ibias),
        .scr_down_on(scr_down_on), .scr_up_on(scr_up_on)
    );

    // parameters of the corner, written by the model bench
    `include "model_params.svh"

    // 50 us at 0.3 V, then 2.4 V in 1 ms, as the ramp bench
    function automatic real source(input real t);
        if (t < 50e-6)
            return 0.3;
        if (t < 1.05e-3)
            return 0.3 + 2.4 * (t - 50e-6) / 1e-3;
        return 2.7;
    endfunction

    // record every 100 ns, just after the model's step
    initial begin
        #0.001;
        forever begin
            #100;
            if (file != 0)
                $fdisplay(file, "%.9e %.12e", $realtime * 1e-9, out);
        end
    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_ramp: no +vdd given");
        vss    = 0.0;
        ibias  = 10e-6;
        pad_rs = 10e3;
        pad    = source(0.0);
        file = $fopen("model_ramp.txt", "w");
        if (file == 0)
            $fatal(1, "model_ramp: can't write model_ramp.txt");
        $fdisplay(file, "time out");

        // source at every model step
        while ($realtime < 1.1e6) begin
            #(dut.time_step * 1e9);
            pad = source($realtime * 1e-9);
        end
        $fclose(file);
        file = 0;
        if (scr_down_on || scr_up_on)
            $fatal(1, "model_ramp: an SCR fired on the ramp");
        $display("model_ramp: done");
        $finish;
    end

endmodule
