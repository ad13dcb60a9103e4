// ----------------------------------------------------------------------------
// model_ramp.sv    model on the 0.3 to 2.7 V ramp bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_ramp;

    real pad, pad_slope, pad_rs, pad_v, pad_v_slope, pad_i, pad_i_slope, out, out_slope;
    real vdd, vss, ibias, settled;
    logic scr_down_on, scr_up_on;
    integer file = 0;

    delta_guard dut (
        .pad(pad), .pad_slope(pad_slope), .pad_rs(pad_rs),
        .pad_v(pad_v), .pad_v_slope(pad_v_slope), .pad_i(pad_i), .pad_i_slope(pad_i_slope),
        .out(out), .out_slope(out_slope), .vdd(vdd), .vss(vss), .ibias(ibias),
        .scr_down_on(scr_down_on), .scr_up_on(scr_up_on), .settled(settled)
    );

    // parameters of the corner, written by the model bench
    `include "model_params.svh"

    // every point of the model; out runs on its chord to the next row
    task automatic row;
        real now;
        now = $realtime;
        $fdisplay(file, "%.12e %.12e", 1e-9 * now, out);
    endtask

    always @(out, out_slope)
        if (file != 0)
            row();

    // 50 us at 0.3 V, then 2.4 V in 1 ms, as the ramp bench
    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_ramp: no +vdd given");
        vss       = 0.0;
        ibias     = 10e-6;
        pad_rs    = 10e3;
        pad       = 0.3;
        pad_slope = 0.0;
        file = $fopen("model_ramp.txt", "w");
        if (file == 0)
            $fatal(1, "model_ramp: can't write model_ramp.txt");
        $fdisplay(file, "time out");

        #50000;
        pad_slope = 2.4e3;
        #1000000;
        pad       = 2.7;
        pad_slope = 0.0;
        #50000;
        row();
        $fclose(file);
        file = 0;
        if (scr_down_on || scr_up_on)
            $fatal(1, "model_ramp: an SCR fired on the ramp");
        $display("model_ramp: done");
        $finish;
    end

endmodule
