// Long delta-sigma record on dac_model: the amplifier's and the pins' outputs after
// every falling edge, taken 1 ns before the next one.

`timescale 1ns / 1ps

module model_spectrum;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic [5:0]  d = '0;
    logic [29:0] trim = '0;
    logic [5:0]  cal = '0;
    logic [2:0]  ref_en = '0;
    logic        int_rst = 1'b1;
    logic        cmp_en = 1'b0;
    logic        cmp;
    logic        wide = 1'b0;
    real         vout;
    real         aout;

    dac_model dut (.*);

    initial begin
        string parameters, stimulus, record, line, keyword;
        int input_file, output_file, count, tap, value, clocks;

        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_spectrum: no +stimulus");
        if (!$value$plusargs("output=%s", record)) $fatal(1, "model_spectrum: no +output");
        if ($value$plusargs("parameters=%s", parameters)) dut.load_parameters(parameters);

        // the output step only needs to settle by the sample, so the model may step coarsely
        dut.output_resolution = 5e-9;

        input_file = $fopen(stimulus, "r");
        if (input_file == 0) $fatal(1, "model_spectrum: can't open %s", stimulus);
        output_file = $fopen(record, "w");
        if (output_file == 0) $fatal(1, "model_spectrum: can't write %s", record);

        // codes first, then one bit a line
        clocks = 0;
        while ($fgets(line, input_file)) begin
            count = $sscanf(line, "%s %d %d", keyword, tap, value);
            if (keyword == "code") begin
                if (count != 3 || clocks != 0 || tap < 0 || tap > 5 || value < 0 || value > 31)
                    $fatal(1, "model_spectrum: bad code line: %s", line);
                trim[5 * tap +: 5] = value;
                continue;
            end
            count = $sscanf(line, "%d", value);
            if (count != 1 || (value != 0 && value != 1)) $fatal(1, "model_spectrum: can't read: %s", line);
            if (clocks == 0) $display("model_notch_db = %.6g", dut.notch_db());

            // register on the rising edge, the output after the last falling edge
            // 1 ns before the next one, then the taps on the falling edge
            clk = 1'b1;
            d = {d[4:0], value[0]};
            #(PERIOD / 2 - 1.0);
            if (clocks > 0) $fdisplay(output_file, "%.12e %.12e", vout, aout);
            #1.0 clk = 1'b0;
            #(PERIOD / 2);
            clocks++;
        end
        #(PERIOD / 2 - 1.0);
        if (clocks > 0) $fdisplay(output_file, "%.12e %.12e", vout, aout);
        $fclose(input_file);
        $fclose(output_file);
        $display("model_clocks = %0d", clocks);
        $finish;
    end

endmodule
