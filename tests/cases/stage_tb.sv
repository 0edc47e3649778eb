// A sine through dac_stage, recorded over its last periods

`timescale 1ns / 1ps

module stage_tb;

    logic wide = 1'b0;
    real  in = 0.0;
    real  out;

    dac_stage stage (.*);

    initial begin
        real frequency, w0, q, gain, period, time_ns;
        int file, mode, periods;
        if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "stage_tb: no +frequency");
        if (!$value$plusargs("mode=%d", mode)) mode = 0;
        wide = mode[0];
        if ($value$plusargs("w0=%g", w0)) stage.w0[mode] = w0;
        if ($value$plusargs("q=%g", q)) stage.q[mode] = q;
        if ($value$plusargs("gain=%g", gain)) stage.gain[mode] = gain;
        file = $fopen("stage.dat", "w");
        if (file == 0) $fatal(1, "stage_tb: can't write stage.dat");
        $fdisplay(file, "time in out");

        // the input moves every 0.5 ns; 30 periods settle it, 10 more are recorded
        period = 1e9 / frequency;
        periods = 40;
        time_ns = 0.0;
        while (time_ns < periods * period) begin
            in = $sin(2.0 * 3.14159265358979 * frequency * time_ns * 1e-9);
            if (time_ns >= 30 * period) $fdisplay(file, "%.6e %.12e %.12e", time_ns * 1e-9, in, out);
            #0.5 time_ns += 0.5;
        end
        $fclose(file);
        $finish;
    end

endmodule
